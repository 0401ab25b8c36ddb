# kregfront datasheet

<!-- datasheet: source -->

## Pins

## Operating conditions

## Electrical characteristics

In the rows marked extracted, the TIA core and the buffer are their extracted netlists and every other block is its schematic. Typ is the tt corner. A row with mismatch samples gives the least and the greatest sample.

<!-- datasheet: electrical -->

## Regulator load step

The load steps from 0.1 to 5 mA and back, first with 100 ns edges and then with 1 ns edges. Settling is counted to within 2 mV. These runs are on the schematic.

<!-- datasheet: load_step -->

## Typical characteristics

![Transimpedance against frequency](datasheet/zt.png)

Transimpedance at every corner, from the `ac` runs, extracted.

![Input noise density](datasheet/noise.png)

Input-referred noise current density at the slow corner and 70 C, from the `noise` run (.noise estimate), extracted.

![Supply rejection against frequency](datasheet/psr.png)

Rejection of ripple on `vdd` at the TIA output at every corner at 1.62 V, from the `psr` runs, extracted. The triangles mark the limit at 100 kHz and the stretch limit at 10 MHz.

![Regulator start-up](datasheet/ldo_start.png)

`vreg` after a 1 us ramp of `vdd` from 0 V at every corner, from the `ldo_start` runs, extracted. The dashed line is 2 x `vset`.

![Regulator load step](datasheet/ldo_step.png)

`vreg` during the load steps at every corner, from the `ldo_step` runs, schematic.

![PRBS-7 at the slow corner](datasheet/prbs.png)

`out` against `ref` and the comparator output `dout` at the slow corner, from the `prbs` run, extracted. Each bit is sampled at a rising edge of `clk_cmp`.

## Layout

| `tia_core` | `tia_buffer` |
|---|---|
| ![tia_core](tia_core_layout.png) | ![tia_buffer](tia_buffer_layout.png) |

## Production test
