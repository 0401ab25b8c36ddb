# kregfront

kregfront is the optical receiver channel of a short-range LiDAR chip in SKY130. A photodiode current enters a three-stage inverter TIA, and an inverter buffer drives the 100 fF input of the post-amplifier. Both run from a 1.40 V rail `vreg` that the channel makes itself with a flipped-voltage-follower LDO, so the ripple of the shared 1.8 V rail never moves the inverters' operating point. The LDO's fast loop drives the pass gate through a super-source follower and is compensated by Rz-CF with a left-half-plane zero. For production test, a 4-bit current injector stands in for light, and a StrongARM comparator decides each bit against a quarter-scale replica of the TIA and buffer. The SystemVerilog block `selftest` sends PRBS-7 through the injector and counts the comparator's errors.

```
 vdd 1.62 to 1.98 V ─┬───────────────────────────────────────────────────┐
 vset ──R── ┌────────┴──┐ vreg 1.40 V                                   │
            │    ldo    ├──┬─────────────┬─────────────┬──────────┐      │
            └───────────┘  │             │             │          │      │
 photodiode 490 fF ───> in ──> tia_core ──> tia_buffer ──> out (100 fF)  │
 iref ──R──> injector ───┘                             │   │      │      │
             half-weight copy ──> tia_replica ──> buffer_replica  │      │
                                                           │ ref  │ out  │
 clk_cmp ───────────────────────────────────> comparator (inp = ref, inn = out) ──> dout
 selftest: PRBS-7 gates code onto bit[3:0], rcode = code, dout ──> errors, done
```

## Blocks

Every block is one hand-written SPICE subcircuit under `circuits/`, with the reason for each size beside its devices. The top `kregfront` only wires them, adds the 0.5 pF MIM on the replica output and carries the estimated wire loads.

| Block | Ports | Supply | Circuit |
|---|---|---|---|
| `tia_core` | `in out vreg vss` | vreg | Three nfet_01v8_lvt/pfet_01v8 inverters with diode loads, R_F 1.26 kOhm p+ poly and C_F 100 fF MIM, PMOS wells 0.3 V below `vreg` |
| `tia_buffer` | `in out vreg vss` | vreg | Inverter with a diode-connected inverter load, gain about 1.8 |
| `tia_replica` | `in out vreg vss` | vreg | `tia_core` at a quarter of the widths, same R_F and C_F, MIM dummy for the input |
| `buffer_replica` | `in out vreg vss` | vreg | `tia_buffer` at a quarter of the widths |
| `ldo` | `vdd vset vreg vss` | vdd | Constant-gm bias with start-up, five-transistor EA on `vctl` with C_M and soft start, FVF M10, PMOS super-source follower, pfet_01v8_lvt pass device, Rz-CF, light-load clamp, 2:1 poly divider |
| `injector` | `iref bit3..bit0 code3..code0 in rin vdd vss` | vdd | Cascoded NMOS sinks of 5 uA per unit steered to `in`, and a half-weight copy steered to `rin` |
| `comparator` | `clk inp inn dout vdd vss` | vdd | Static pfet_01v8_lvt preamp, PMOS-input StrongARM latch and NAND SR latch |
| `selftest` | `clk rst_n enable code[3:0] dout` in, `bit[3:0] rcode[3:0] errors[7:0] done` out | vdd | PRBS-7 (x^7 + x^6 + 1), one cycle from `bit` to the registered `dout`, 127 compared bits, an unknown `dout` counts as an error |

A sent one sinks 60 uA (code 12) from `in`, so `out` falls below the replica's level and `dout` is 1.

## Results

Every figure below comes from `signoff run signoff/kregfront.toml` on the schematics, with junction areas and estimated wire loads, at tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). The worst corner is given. No block is drawn yet, so no figure comes from an extracted layout, although the specification asks for the extracted TIA core and buffer in four rows.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Transimpedance | at least 60 dBOhm | 62.91 dBOhm | fast | schematic | met, extraction pending |
| -3 dB bandwidth | at least 200 MHz | 600.5 MHz | slow | schematic | met, extraction pending |
| Input noise, 1 to 200 MHz (.noise estimate) | at most 10 pA/rtHz | 6.85 pA/rtHz | slow, 70 C | schematic | met, extraction pending |
| Ripple rejection at 100 kHz, 1.62 V | at least 30 dB | 30.77 dB | slow | schematic | met |
| Injector against photodiode path | at most 1 dB | 0.063 dB | tt | schematic | met |
| Injector over mismatch (20 samples) | at most 1 dB | 0.395 dB | tt, sample 18 | schematic | met |
| PRBS-7 errors at 250 Mb/s, every corner | 0 | 0 | all | schematic | met, extraction pending |
| PRBS-7 errors at typical | 0 | 0 | tt | schematic | met |
| Supply power, injector off | at most 12 mW | 4.39 mW | tt | schematic | met |
| Decision errors over mismatch (20 samples) | 0 | 0 (worst margin 34.8 mV) | tt | schematic | met |
| LDO fast-loop margin, 0.1 mA | at least 45 deg | 58.5 deg | tt | schematic | met |
| LDO fast-loop margin, 5 mA | at least 45 deg | 49.6 deg | fast | schematic | met |
| LDO slow-loop margin | at least 45 deg | 82.1 deg | slow | schematic | met |
| TIA loop margin, main and replica | at least 45 deg | 54.3 deg | slow | schematic | met |
| LDO start-up settling to 2% of 2 x vset | at most 10 us | 6.45 us | slow | schematic | met |
| LDO start-up overshoot over 2 x vset | at most 70 mV | 0 mV | all | schematic | met |
| Model against transistors at 100 MHz | at most 1 dB | not measured | | | pending, no model yet |
| Logic bench failures | 0 | not measured | | | pending |
| Logic outputs unknown after reset | 0 | not measured | | | pending |
| Flow setup slack, hold slack, violations | at least 0 ns, at least 0 ns, 0 | not measured | | | pending |
| Sensitivity at a BER of 1e-12 (stretch) | at most 4 uApp | not measured | | | pending, no model yet |
| Ripple rejection at 10 MHz (stretch) | at least 20 dB | 19.27 dB | slow | schematic | missed |

Everything still open is in `signoff/pending`, which `make test` prints. The design failures met so far, with their causes and fixes, are in `doc/design_notes.md`, and the cases of the plan's review in `doc/design_review.rst`.

## Running it

```
make          # builds the self-test logic and runs the whole channel's PRBS bench at tt
make test     # the CI check: unit tests, signoff run on every configuration, the pending list
make op       # own operating-point and block benches at tt and slow
```

Both `make` and `make test` install the Python packages they need (`requirements.txt`) and check for their tools first. `.ci/run` also installs `make` from Debian's packages and then runs `make test`.

The project needs these tools on the machine: ngspice 45 with its d_cosim bridge `ivlng`, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, Python 3 and `signoff`. `signoff` is the project's sign-off command. It runs every bench at every corner and mismatch sample and judges the figures against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stay on the pending list, the run ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the channel top `kregfront.sp` |
| `rtl/` | `selftest.sv` |
| `benches/` | Plain ngspice testbenches, one per row group, and the shared `fixture.sp` |
| `meas/` | Figure extraction from the waveforms that the benches write |
| `tests/` | Unit tests of the figure extraction |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design notes and the review table |
