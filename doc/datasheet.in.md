# kregfront datasheet

kregfront is one optical receiver channel for a short-range LiDAR sensor in SKY130. A three-stage inverter TIA with a 1.25 kOhm poly feedback resistor and an inverter buffer turn the photodiode current into a voltage at `out`, which drives a 100 fF post-amplifier input. Both run from their own 1.40 V rail `vreg`, made from the shared 1.8 V rail `vdd` by a flipped-voltage-follower LDO, so digital ripple on `vdd` never reaches the TIA's operating point. For production test, a 4-bit injector sinks a PRBS-7 test current from the TIA input, and a StrongARM comparator decides each bit against a replica of the TIA and buffer drawn at three quarters of their fingers. The self-test block `selftest` counts the comparator's errors, so every die can be tested without light. The replicas, the comparator and the injector's reference are powered only in test mode, and the comparator's clock is gated inside the block, so in use they draw only leakage and `clk_cmp` may keep running. The disturbance that it then leaves on `out` is 10.8 uV pp at most over the five corners (own bench `in_use`, extracted).

<!-- datasheet: source -->

## Pins

The channel's analog top `kregfront`:

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V, shared with logic |
| `vss` | ground | |
| `vset` | analog input | Regulator set point, 0.70 V from the chip's bandgap; `vreg` is 2 x `vset`. Characterised with a 10 kOhm, 1 pF source. |
| `iref` | analog input | Injector reference, 5 uA into the pin; the pin sits at about 0.70 V. Characterised with a source of 20 MOhm and 2 pF. |
| `in` | analog input | Photodiode (490 fF). Light or the injector draws current out of `in`. |
| `out` | analog output | Buffer output to the post-amplifier (100 fF). It falls for a sent one. |
| `ref` | analog output | Replica level, the comparator's threshold, with 0.5 pF on chip |
| `clk_cmp` | digital input | Comparator clock, 250 MHz, 3.0 ns after the rising edge of the logic clock, held there within the tester's edge accuracy because at the slow corner a small error either way fails good dies. Ignored while `test` is low. |
| `dout` | digital output | Decision, 1 for a sent one |
| `bit3` to `bit0` | digital inputs | Injector bits, from `selftest` |
| `code3` to `code0` | digital inputs | Half-weight copy for the replica, from `selftest` |
| `test` | digital input | High in test mode: powers the replicas, the comparator and the injector's reference, and lets `clk_cmp` into the comparator. Low in use. |

The self-test block `selftest`, on `vdd`:

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | Logic clock, 250 MHz |
| `rst_n` | input | Asynchronous reset, active low |
| `enable` | input | Starts the PRBS-7 sequence |
| `code[3:0]` | input | Test current in units of 5 uA; 12 gives 60 uApp |
| `dout` | input | Comparator decision |
| `bit[3:0]` | output | `code` while the PRBS bit is one, else zero |
| `rcode[3:0]` | output | `code`, registered, to the replica's copy |
| `errors[7:0]` | output | Wrong decisions counted, saturating at 255 |
| `done` | output | Set once 127 bits have been compared |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| `vset` | | 0.70 | | V |
| `iref` | | 5 | | uA |
| Photodiode capacitance | | 490 | | fF |
| Load on `out` | | 100 | | fF |
| Bit rate and clock | | 250 | | Mb/s, MHz |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast (ff, 1.98 V, 70 C, low R and C), slow_lowrc (ss, 1.62 V, 0 C, low R and C) and fast_highrc (ff, 1.98 V, 70 C, high R and C). Noise is given at the slow corner at 70 C and supply rejection at 1.62 V, as the specification sets them.

## Electrical characteristics

In the rows marked extracted, the six drawn blocks (TIA core, buffer, both replicas, injector and comparator) are their extracted netlists and the regulator is its schematic with estimated wire loads. Supply power is given at every corner with the channel in use (`test` low). Typ is the tt corner. A row with mismatch samples gives the least and the greatest sample.

<!-- datasheet: electrical -->

## Self-test

`selftest` sends one PRBS-7 period at 250 Mb/s with code 12 (60 uApp) through the whole channel, and the comparator decides each bit at a rising edge of `clk_cmp`. The margins are `ref` less `out` for a sent one and `out` less `ref` for a sent zero at those instants, on transistors with the drawn blocks extracted and without mismatch. The threshold's offset is the distance of `ref` from the centre of the inner eye, positive toward the idle level.

<!-- datasheet: selftest -->

## Model

The Python model (`model/`) takes its parameters from block simulations at each corner: the TIA core in its own loop and with its input held, the buffer, the regulator with the channel's load current, and the injector. The TIA core and the buffer are their extracted netlists. Its transimpedance is compared with the whole channel on transistors, and its other figures are its own, at each corner's own supply and temperature (so its noise and rejection are not at the conditions of the rows above). Sensitivity is twice Q at 1e-12 (7.03) times the rms input noise of the TIA and the buffer alone over the channel's own noise bandwidth.

<!-- datasheet: model -->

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

| `tia_core` | `tia_buffer` | `tia_replica` |
|---|---|---|
| ![tia_core](tia_core_layout.png) | ![tia_buffer](tia_buffer_layout.png) | ![tia_replica](tia_replica_layout.png) |
| `buffer_replica` | `injector` | `comparator` |
| ![buffer_replica](buffer_replica_layout.png) | ![injector](injector_layout.png) | ![comparator](comparator_layout.png) |

## Production test

The self-test needs no light and no analog measurement. The tester supplies `vdd`, `vset`, `iref` and two clocks, runs `selftest` at code 12 and reads `errors` and `done`.

**Power-up.** `vset` and `iref` may be present from the start. Ramp `vdd` from 0 V to its test level in 1 us, the ramp at which start-up was simulated (slower ramps were not simulated), and wait 10 us, the limit on the regulator's settling (6.4 us at the slowest corner). Hold `rst_n`, `enable` and `test` low during power-up.

**Sources.** `vset` is 0.70 V from a source of 10 kOhm or less. The regulator's input is a gate, so it draws no current, but the source's noise appears twice over on `vreg`. `iref` is 5 uA into a pin that sits near 0.70 V, from a source of 20 MOhm or more, whose loss is then 0.7% of the current.

**Clocks.** `clk` runs at 250 MHz. `clk_cmp` runs at the same frequency, and each of its rising edges comes 3.0 ns after a rising edge of `clk` (1.0 ns before the next one). The self-test was simulated at that phase alone, which leaves little room either way at the slow corner. There the comparator takes 583.5 ps from its clock edge to `dout` (`signoff run signoff/comparator.toml`, extracted), and `selftest` registers `dout` at the next `clk` edge, so a `clk_cmp` edge a few hundred picoseconds late fails good dies. An edge about half a nanosecond early fails them too, because the comparator's preamp then still holds the previous bit. These offsets come from a run of the channel at slow with the edge moved (drawn blocks extracted), which is not among the project's benches. The tester must therefore hold the phase at 3.0 ns within its edge accuracy, and the skew between its two clock channels counts against that.

**Sequence.**

1. Raise `test` at least 3 us before `enable`. Entering test mode powers the replicas, a load step on `vreg` that moves it by up to 57.5 mV at fast. `vreg` settles within 2 mV and `ref` within 1 mV in 1.99 us at worst (`fast_highrc`, own bench `test_entry`, extracted).
2. Hold `rst_n` low for at least three `clk` cycles with `enable` low and `code` set.
3. Release `rst_n`, then assert `enable`.
4. `done` is set 129 cycles after `enable`. Read `errors[7:0]` and `done` two cycles later, then lower `test`.
5. Wait at least 2 us after lowering `test` before the channel receives light. Leaving test mode takes the replicas' load off `vreg`, which rises by up to 69.9 mV at fast, and `out` moves by up to 31.8 mV. `out` is back within 1 mV of its level in use in 1.51 us and `vreg` within 2 mV in 1.58 us at worst (`fast_highrc`, own bench `test_exit`, extracted).

| Step | Code | Test current | Pass | Fail |
|---|---|---|---|---|
| 1 | 12 | 60 uApp | `done` = 1 and `errors` = 0 | `done` = 0 after 140 cycles, or `errors` > 0 |

Code 12 is the test, and no lower code is given. Code 1 makes errors at tt and at fast without mismatch (21 in the 127-bit period at each, `signoff sim signoff/kregfront.toml prbs --corner tt,fast --at code=1`, extracted), because the comparator needs more overdrive to decide a one right after a one than to follow a zero, so its count does not tell the die's offset. In that run every wrong decision is a one that follows a one, although `out` lies on the right side of `ref` at every sampling instant, by at least 3.4 mV for a one and 2.8 mV for a zero at fast. The test takes about 16 us per die, most of it the 10 us wait after power-up, the 3 us entry into test mode and the 2 us exit, and code 12 takes 135 cycles (0.54 us).

**What the test does not cover.** The injector stands in for the photodiode, so the bond and the photodiode itself are not tested. The replica follows the main chain, so a transimpedance error common to both passes, and bandwidth is tested only as far as 250 Mb/s needs. Noise, sensitivity, supply rejection, the regulator's margins and load step, and the post-amplifier are not tested. The injector's absolute current is not measured, because the replica's copy scales with the same `iref`. The test runs at one supply and one temperature.
