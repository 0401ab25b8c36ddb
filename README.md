# kregfront

kregfront is the optical receiver channel of a short-range LiDAR chip in SKY130. A photodiode current enters a three-stage inverter TIA, and an inverter buffer drives the 100 fF input of the post-amplifier. Both run from a 1.40 V rail `vreg` that the channel makes itself with a flipped-voltage-follower LDO, so the ripple of the shared 1.8 V rail never moves the inverters' operating point. The LDO's fast loop drives the pass gate through a super-source follower and is compensated by Rz-CF with a left-half-plane zero. For production test, a 4-bit current injector stands in for light, and a StrongARM comparator decides each bit against a replica of the TIA and buffer at three quarters of their fingers, fed a half-weight copy of the test current. The SystemVerilog block `selftest` sends PRBS-7 through the injector and counts the comparator's errors.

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

Every block is one hand-written SPICE subcircuit under `circuits/`, with the reason for each size beside its devices. The top `kregfront` only wires them, ties the TIA's `fb` to its output, adds the 0.5 pF MIM on the replica output, and carries the estimated loads of the wires between blocks. Six blocks are also drawn in Magic (`layout/`): the TIA core, the buffer, both replicas, the injector and the comparator. Every channel row runs them as their extracted netlists, each made by `make merged` from the drawn GDS with its parallel fingers merged into multi-finger devices, and only the regulator is still a schematic. The `test` input (high in test mode) powers the replicas, the comparator and the injector's reference and gates the comparator's clock. In use they draw only leakage (9 uA at fast for the comparator), and `clk_cmp` may keep running, since it then drives only the gate of the comparator's clock NAND.

| Block | Ports | Supply | Circuit |
|---|---|---|---|
| `tia_core` | `in out fb vreg vss` | vreg | Three nfet_01v8_lvt/pfet_01v8 inverters with diode loads, R_F 1.25 kOhm p+ poly (2.85 um wide) and C_F 160 fF MIM from `fb` to `in`, PMOS wells 0.3 V below `vreg`. Drawn. |
| `tia_buffer` | `in out vreg vss` | vreg | Inverter with a diode-connected inverter load, gain 1.73 to 1.96 into 100 fF (extracted). Drawn. |
| `tia_replica` | `in out fb test vreg vss` | vreg, switched | `tia_core` with three quarters of its fingers in stages 1 and 2 and half in stage 3, same R_F and C_F, MIM dummy for the input, PMOS rail header on `test`. Drawn. |
| `buffer_replica` | `in out test vreg vss` | vreg, switched | `tia_buffer` at three quarters of its fingers with a lighter load, PMOS rail header on `test`. Drawn. |
| `ldo` | `vdd vset vreg vss` | vdd | Constant-gm bias with start-up, five-transistor EA on `vctl` with C_M and soft start, FVF M10 whose current returns to X through a 1:8 mirror, current comparators that pull X on a load step, PMOS super-source follower, pfet_01v8_lvt pass device, Rz-CF, 2:1 poly divider, 180 pF output MIM |
| `injector` | `iref bit3..bit0 code3..code0 in rin test vdd vss` | vdd | Cascoded NMOS sinks of 5 uA per unit steered to `in` or to a node held at the level of `in`, and a half-weight copy steered to `rin`; reference off while `test` is low. Drawn. |
| `comparator` | `clk inp inn dout test vdd vss` | vdd | Static pfet_01v8_lvt preamp whose outputs are shorted by the latch's decision until reset, PMOS-input StrongARM latch with lvt cross-coupled devices, and an output latch; the clock enters through a NAND with `test`, so while `test` is low the latch stays in reset and the bias is off. Drawn. |
| `selftest` | `clk rst_n enable code[3:0] dout` in, `bit[3:0] rcode[3:0] errors[7:0] done` out | vdd | PRBS-7 (x^7 + x^6 + 1), one cycle from `bit` to the registered `dout`, 127 compared bits, an unknown `dout` counts as an error |

A sent one sinks 60 uA (code 12) from `in`, so `out` falls below the replica's level and `dout` is 1.

## Layout

| `tia_core`, 78.3 by 50.7 um | `tia_buffer`, 54.6 by 50.6 um | `tia_replica`, 83.5 by 89.6 um |
|---|---|---|
| ![tia_core](doc/tia_core_layout.png) | ![tia_buffer](doc/tia_buffer_layout.png) | ![tia_replica](doc/tia_replica_layout.png) |
| `buffer_replica`, 54.6 by 86.5 um | `injector`, 241.7 by 66.7 um | `comparator`, 82.7 by 44.9 um |
| ![buffer_replica](doc/buffer_replica_layout.png) | ![injector](doc/injector_layout.png) | ![comparator](doc/comparator_layout.png) |

Each block is drawn by a short Magic script that places the kit's own device generators and wires them at fixed coordinates (`layout/draw.tcl` holds the shared routines). The sizes are the bounding boxes of the GDS. In the core and buffer every transistor is one multi-finger device with a dummy finger at each end, the stages run left to right in signal order with R_F and C_F beside the input, and all PMOS share one n-well on the biased well node, whose divider and MIM sit inside the block. The replicas are drawn the same way with the same finger widths, so the kit's width-dependent corner shifts move them as they move the core, and each has its PMOS rail header below it. The injector's unit sinks sit in common-centroid rows with dummies at the ends. The comparator has a common-centroid input pair with dummies and a latch whose two halves are mirror images. Each block has its own configuration (`signoff/tia_core.toml`, `tia_buffer.toml`, `replica.toml`, `injector.toml`, `comparator.toml`) that checks DRC and LVS and holds one row on the block alone, loaded as in the channel: the core's transimpedance into the buffer, the buffer's gain into 100 fF, the replica's transimpedance into its buffer against the main chain's, the injector's code-12 current into the TIA input's level, and the comparator's delay at 5 mV into the self-test's flip-flop. The pictures are generated by `make pictures`.

For simulation, `make merged` extracts each drawn block flat with capacitance only (`layout/extract.tcl`) and merges its parallel fingers into one device of the summed width with `nf` fingers, as the schematic has it (`layout/merge_fingers.py`). Every capacitor of the extraction is kept. Each configuration points the block's cell at that netlist (`extracted`), and `signoff` matches it against the schematic and its own extraction. The six drawn blocks then hold 234 transistors in place of the 1,280 that Magic extracts, one for each finger.

## Results

Every figure below comes from `signoff run signoff/kregfront.toml -j 6` at five corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast (ff, 1.98 V, 70 C, low R and C), and two crossings that the first cut missed, `slow_lowrc` (ss, 1.62 V, 0 C, low R and C) and `fast_highrc` (ff, 1.98 V, 70 C, high R and C). In the rows marked extracted, the six drawn blocks are their extracted netlists and the regulator is its schematic with junction areas and estimated wire loads (`signoff` prints every row as "met on the schematic" whatever is extracted). The model's rows take their parameters from the same netlists. The worst corner is given. The whole datasheet, with minimum, typical and maximum over the corners and the main curves, is `doc/datasheet.md`.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Transimpedance | at least 60 dBOhm | 62.04 dBOhm | fast | extracted | met |
| -3 dB bandwidth | at least 200 MHz | 277.1 MHz | fast_highrc | extracted | met |
| Input noise, 1 to 200 MHz (.noise estimate) | at most 10 pA/rtHz | 5.88 pA/rtHz | slow, 70 C | extracted | met |
| Ripple rejection at 100 kHz, 1.62 V | at least 30 dB | 39.15 dB | fast_highrc | extracted | met |
| Injector against photodiode path | at most 1 dB | 0.065 dB | tt | extracted | met |
| Injector over mismatch (20 samples) | at most 1 dB | 0.364 dB | tt | extracted | met |
| PRBS-7 errors at 250 Mb/s, every corner | 0 | 0 | all | extracted | met |
| PRBS-7 errors at typical | 0 | 0 | tt | extracted | met |
| Supply power in use (`test` low, injector off) | at most 12 mW | 3.83 mW | tt | extracted | met |
| Decision errors over mismatch (20 samples) | 0 | 0 (worst margin 33.8 mV) | tt | extracted | met |
| LDO fast-loop margin, 0.1 mA | at least 45 deg | 52.2 deg | fast | schematic | met |
| LDO fast-loop margin, 5 mA | at least 45 deg | 66.5 deg | fast_highrc | schematic | met |
| LDO slow-loop margin | at least 45 deg | 85.4 deg | fast | schematic | met |
| TIA loop margin, main and replica | at least 45 deg | 61.4 deg | slow_lowrc | extracted | met |
| LDO start-up settling to 2% of 2 x vset | at most 10 us | 6.37 us | slow | extracted | met |
| LDO start-up overshoot over 2 x vset | at most 70 mV | 0 mV | all | extracted | met |
| Model against transistors, Z_T at 100 MHz | at most 1 dB | 0.219 dB | slow_lowrc | model | met |
| Logic bench failures | 0 | 0 | | RTL in Icarus | met |
| Logic outputs unknown after reset | 0 | 0 | | RTL in Icarus | met |
| Flow setup slack, 5% derate | at least 0 ns | 0.162 ns | ss, 100 C, 1.60 V | routed | met |
| Flow hold slack, 5% derate | at least 0 ns | 0.061 ns | ff, -40 C, 1.95 V | routed | met |
| Flow routing violations | 0 | 0 | | routed | met |
| Sensitivity at a BER of 1e-12 (stretch) | at most 4 uApp | 5.65 uApp | slow_lowrc | model | missed |
| Ripple rejection at 10 MHz (stretch) | at least 20 dB | 11.15 dB | fast | extracted | missed |

The project adds rows of its own to the specification's:

| Own row | Limit | Worst figure | Corner | Netlist |
|---|---|---|---|---|
| Decision errors without mismatch, worst runs of PRBS-7 (`decision_nominal`) | 0 | 0 | all | extracted |
| Decision errors over mismatch at the slow corners (`decision_mismatch_slow`, 20 samples each) | 0 | 0 (worst margin 22.4 mV, `slow_lowrc`) | slow, `slow_lowrc` | extracted |
| LDO fast-loop gain at 0.1 mA (`ldo_fast_gain_light`) | at least 10 | 417 | fast | schematic |
| LDO fast-loop gain margin at 0.1, 5 and 8 mA (`ldo_gain_margin`) | at least 10 dB | 12.5 dB | tt | schematic |
| Supply power in use at every corner (`power_corners`, stretch) | at most 12 mW | 10.50 mW | fast | extracted |
| Disturbance on `out` in use with `clk_cmp` running at 250 MHz (`in_use`) | at most 100 uV pp | 10.8 uV pp | `slow_lowrc` | extracted |

The start-up rows run the whole channel, so their drawn blocks are extracted too. The two flow slacks are timed on the routed self-test block at the kit's slow and fast Liberty corners, each alone, with parasitics extracted at that corner's RC. Without the band limit that `out` once carried, sensitivity waits for the post-amplifier, which will set the receiver's noise bandwidth, and the stretch row is printed as it falls.

### Model

The Python model under `model/` is the command bench `model`. At each corner it simulates the blocks alone through `signoff`'s netlists (the TIA core in its loop and with its input held, the buffer, the regulator with the channel's load current and the injector), fits each inverter stage and the buffer with one pole, and takes R_F, C_F and the input capacitance from the core's admittances. From these it computes Z_T(f), the closed-loop poles and the loop margin, the input noise from R_F, the amplifier, the buffer and `vreg`, the supply rejection through the regulator's output impedance and the TIA's sensitivity to `vreg`, and the injector's error. Its Z_T at 100 MHz agrees with the whole channel on transistors within 0.22 dB at every corner, and its bandwidth within 5%. Its other figures are printed beside the transistors' (for example, noise 6.21 against 6.35 pA/rtHz at tt and 70 C from `signoff sim signoff/kregfront.toml model noise --corner tt --at temp=70`, and rejection at 100 kHz 46.6 dB at tt in both). `make model-records` writes `doc/model_records.md`, the noise-limited error rate against input current and the injector's error at codes 1 to 15 at every corner.

### Self-test logic

`selftest` has a self-checking testbench in Icarus (`tests/logic/`), the command bench `logic`. It runs the block against a model of the channel that returns the sent bit as `dout` a cycle later, with `dout` good, stuck at 0, stuck at 1, unknown, inverted and one bit late, and checks `bit` against its own PRBS-7 every cycle and `errors` and `done` against the counts it predicts. The reset test holds `rst_n` low from time zero with every other input unknown and counts the outputs that are still unknown after reset. The command bench `flow` runs the kit's stock OpenROAD flow (`flow/run.sh`, platform sky130hd) on the block at 250 MHz with the slow and fast corners and a 5% derate, and then times the routed block at each corner alone. The block is 36 flip-flops on a 62.7 um square die.

### Planted faults

Each is a patch, applied by `signoff` to a copy of the project, that must turn a passing row into a failing one. They are listed with their figures in the design notes.

| Fault | Slip | Caught by |
|---|---|---|
| `injector_reference_half_width` | injector reference sink at half a unit's width; also moves the model's injector error from 0.06 to 6.7 dB | `injector_error` |
| `ldo_cf_left_out` | CF of the regulator's Rz-CF left out | `ldo_fast_pm_light` at every corner |
| `ldo_damping_left_out` | the follower's damping MIM on `y` left out | `ldo_gain_margin` at every corner |
| `prbs_clock_stopped` | comparator clock of the PRBS testbench left at DC | `prbs_typical` |
| `logic_prbs_tap` | PRBS feedback from the wrong tap | `logic_bench` |
| `logic_bit_reset` | `bit` left out of the reset | `logic_reset` |
| `layout_well_on_vreg` | PMOS well bars of the core drawn on `vreg` | LVS, in `signoff/tia_core.toml` |

### Records

Longer records are make targets, run outside CI. `make crossings` runs each block's short benches, `prbs` and `decision` among them, at the crossings of the specification's ranges and at sf (1.62 V, 0 C) and fs (1.98 V, 70 C), and writes `doc/crossings.md`. No run at any of them made a wrong decision in `prbs` or `decision` (made again for this revision, drawn blocks from their merged extractions). The threshold's offset from the eye's centre in `prbs` there is -2.1 mV at sf, -1.7 mV at fs and -0.6 mV at ff, 1.62 V, 0 C, and reaches +3.7 mV at `slow_lowrc` and -4.7 mV at ss, 1.62 V, 70 C and at `fast_highrc` with 1.62 V, against -1.7, -0.1 and -2.1 mV at tt, slow and fast (`signoff run`). `doc/mismatch.md` and `doc/codes.md` were made with Magic's one-device-a-finger extraction, before the merged extractions and the comparator's clock gate, and were not made again. `make mismatch` screens 200 mismatch samples of the decision at each of tt, slow, `slow_lowrc` and sf by operating points, runs the transient on the worst of them, and writes `doc/mismatch.md`. At tt, slow and `slow_lowrc` no screened sample made a wrong decision. The threshold's sigma by operating points is 6.74, 7.41 and 7.31 mV and the nominal eye half is 7.42, 7.00 and 4.36 sigmas, so `slow_lowrc` misses the aim of 6 and is pending. The sf screen was stopped after 92 of 200 samples and is not recorded. `make model-records` writes `doc/model_records.md`, made again on the merged extractions. `make codes` runs the PRBS self-test at codes 1 to 4 at every corner (`doc/codes.md`). It was last run before this revision (with the band limit on `out` and schematic replicas) and was not run again. Its finding that code 1 makes no error at any corner does not hold for the drawn channel, where code 1 makes 21 errors at tt and at fast (`signoff sim signoff/kregfront.toml prbs --corner tt,fast --at code=1`, extracted), each a one decided right after a one. `make datasheet` writes `doc/datasheet.md` and its plots from the last `signoff run`.

The regulator's load step is an own bench, `ldo_step`, run on the schematic with `signoff sim signoff/kregfront.toml ldo_step --corner C`. With 0.1 to 5 mA in 100 ns it gives at most 120.5 mV of undershoot (`fast_highrc`) and 115.7 mV of overshoot (slow) at the five corners, and settles within 2 mV in up to 1.78 us, against an aim of 100 mV and 1 us that stays in the pending list. With 1 ns edges it gives up to 247 mV, recorded only. Entering test mode (own bench `test_entry`) moves `vreg` by up to 57.5 mV and settles within 2 mV in up to 1.99 us. Leaving it (own bench `test_exit`) moves `vreg` by up to 69.9 mV and `out` by up to 31.8 mV, and `out` is back within 1 mV in up to 1.51 us (`fast_highrc`, `vreg` within 2 mV in 1.58 us).

`prbs`, the longest bench, takes 85.5 to 86.6 s of CPU on one core at tt with the drawn blocks from their merged extractions, against 55.2 to 57.2 s on the schematics, on an idle machine (KLU solver, reltol 1e-3). With Magic's one-device-a-finger extraction it took 275 s on the same machine. CI's CPU time is 30 to 35 times the schematic `prbs`'s, so on a machine where that takes 2 minutes CI would take about 60 to 69 core-minutes, against an aim of 60 that stays in the pending list.

Everything still open is in `signoff/pending`, which `make test` prints, each row with its best figure and the attempts made: the regulator's load-step aim, the two stretch rows (10 MHz ripple and sensitivity), the comparator's delay at slow and its bit memory, and the mismatch records that wait for the trimmed threshold. The design failures met so far, with their causes and fixes, are in `doc/design_notes.md`, and the cases of the reviews in `doc/design_review.rst`.

### Release

`.ci/run` was run in a fresh clone with the project's shared documents beside it and an empty HOME, on a machine with 8 cores and nothing else of ours running. Three runs on this revision's circuits took 29.8, 37.8 and 33.4 core-minutes of CPU (user and system) and 5 min 23 s to 6 min 33 s. The schematic `prbs` at tt, timed on the same machine right after the first two, took 57.2 and 65.6 s of CPU. It was also run in a clone with nothing beside it. Both exited 0, and the first printed:

| Configuration | Verdict |
|---|---|
| `signoff/comparator.toml` | SIGNOFF OPEN comparator: 4 passed; open: spec (the delay at slow, pending) |
| `signoff/injector.toml` | SIGNOFF PASS injector: 5 passed |
| `signoff/kregfront.toml` | SIGNOFF PASS kregfront: 3 passed |
| `signoff/replica.toml` | SIGNOFF PASS replica: 5 passed |
| `signoff/tia_buffer.toml` | SIGNOFF PASS tia_buffer: 5 passed |
| `signoff/tia_core.toml` | SIGNOFF PASS tia_core: 6 passed |

A fourth run, after changes to documents alone, took 129.2 core-minutes and 22 min on a slower machine with 8 cores, where the schematic `prbs` at tt took 258 s of CPU right after it, and printed the same verdicts.

The three passed items of the channel are the lock, every row at five corners, and the six planted faults. `signoff run --release` was not run for this revision, and the comparator's configuration, with its delay open, could not pass it.

## Running it

```
make          # builds the self-test logic and runs the whole channel's PRBS bench at tt
make test     # the CI check: unit tests, signoff run on every configuration, the pending list
make op       # own operating-point and block benches at tt and slow
make layout   # the six drawn blocks, into build/layout
make merged   # their flat extractions with parallel fingers merged, into build/merged
make crossings  # short benches at the crossings of the ranges, writes doc/crossings.md
make mismatch   # the decision at 200 mismatch samples per corner, writes doc/mismatch.md
make pictures   # the layout pictures in doc/
make flow       # the self-test block through the OpenROAD flow, into build/flow
make model-records  # the model at every corner, writes doc/model_records.md
make codes      # the PRBS self-test at codes 1 to 4, writes doc/codes.md
make datasheet  # doc/datasheet.md and its plots from the last signoff run
```

Both `make` and `make test` install the Python packages they need (`requirements.txt`) and check for their tools first. `.ci/run` also installs `make` from Debian's packages and then runs `make test`.

The project needs these tools on the machine: ngspice 45 with its d_cosim bridge `ivlng`, Icarus Verilog, Magic (for the layout and its extraction), KLayout (for the pictures only), OpenROAD with Yosys and the stock flow scripts under `FLOW_HOME` (for `selftest`), the SKY130 kit under `PDK_ROOT`, Python 3 (matplotlib for the datasheet's plots) and `signoff`. `signoff` is the project's sign-off command. It runs every bench at every corner and mismatch sample and judges the figures against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. The verdict of each configuration is in the Release table above. The core's configuration also plants a layout fault (the PMOS well strapped to `vreg`), which its LVS must catch.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the channel top `kregfront.sp` |
| `layout/` | Magic scripts of the six drawn blocks with their shared routines, the picture script, and the extraction and finger-merging scripts behind `make merged` |
| `rtl/` | `selftest.sv` |
| `model/` | The Python model of the channel and its block decks |
| `flow/` | The OpenROAD flow script, configuration and constraints of `selftest` |
| `benches/` | Plain ngspice testbenches, one per row group, and the shared `fixture.sp` |
| `meas/` | Figure extraction from the waveforms that the benches write, and the records of the long make targets |
| `tests/` | Unit tests of the figure extraction and the model, the logic testbenches under `tests/logic/`, test inputs under `tests/cases/`, and the planted faults under `tests/faults/` |
| `signoff/` | The channel's configuration with the locked limits, the drawn blocks' configurations and the pending list |
| `doc/` | The datasheet and its plots, design notes, the review table, the records of the long make targets and the layout pictures |
