# Design notes

These notes keep the failures we met while bringing up the channel, with the cause of each and what we changed. Each figure names the bench and corner that made it, run with `signoff sim signoff/kregfront.toml BENCH --corner CORNER` (with `--at` for a crossing). Figures of the TIA core and buffer after they were drawn come from their extracted netlists and say so. Every other figure comes from a schematic simulation with junction areas and the estimated wire loads in the channel top.

## TIA core and buffer

**Loop gain too high with plain inverter loads.** The first core used bare inverters in every stage, which gave a loop gain near 8 and a phase margin well under 45 degrees, as the review predicted. Stage 1 now has a diode-connected inverter load (gain about 2.2), stage 2 a lighter one (about 1.4) and stage 3 a load that holds its gain near 1 so the output keeps its margin at ss. C_F is 100 fF MIM across R_F. The `tia_loop` bench now gives 86 degrees at tt, 54 at slow and 102 at fast for the main loop, with a DC loop gain T0 of 2.5 to 3.9.

**NMOS length.** A threshold-against-length sweep of nfet_01v8_lvt (own bench `vth_sweep`) at ss and 0 C gave about 574 mV at L = 0.25 um, so every TIA and buffer NMOS uses 0.25 um. The PMOS wells sit 302 mV below `vreg` (`tia_op`, slow) from a poly divider inside each block.

**Headroom at slow.** `tia_op` at slow, 1.62 V, 0 C shows every inverter device just above threshold: VGS - Vth is about +18 mV on the NMOS and |VGS| - |Vth| about +23 mV on the PMOS, with fT of 6.0 GHz and 2.8 GHz. At tt the same devices have 94 mV and 125 mV and fT of 14 and 6.3 GHz. The stage poles therefore sit lowest at slow, which is the corner with the least TIA phase margin (54 degrees). The core draws 352 uA at slow and 1.18 mA at tt. The stage gains at slow are 2.28, 1.48 and 0.85 (`tia_op`). The buffer's gain into 100 fF is 1.87 at slow, 1.85 at tt and 1.75 at fast (`signoff run signoff/tia_buffer.toml`, extracted).

**Replica threshold offset.** The quarter-scale replica, fed half the code current, sits 14 mV toward the idle level at slow (`tia_op`, `threshold_offset_mv`), 9.8 mV at tt and 5.5 mV at fast. The swing for code 12 is 123 mV at slow, 117 mV at tt and 89 mV at fast. In the whole-channel PRBS bench the worst one and worst zero keep 65 and 45 mV from the threshold at tt, 75 and 39 mV at slow and 47 and 38 mV at fast.

**Loop margin at ss with low R and C.** At the crossing ss, 1.62 V, 0 C with low R and C (now the corner `slow_lowrc`) the main loop kept 43.2 degrees with C_F at 100 fF (`tia_loop`, slow_lowrc, schematic). The stage poles cannot reach 2 GHz there. A sweep of C_F on the schematic gave 45.7, 47.8, 53.1 and 55.2 degrees at 130, 160, 250 and 300 fF, and 250 fF was drawn. On the extracted core that fell to 47.5 degrees, with 230 MHz of bandwidth at `fast_highrc`, and a larger C_F traded one for the other (275 fF gave 48.7 degrees and 214 MHz, 300 fF gave 50.0 degrees and 197 MHz, both extracted). C_F alone could not give 5 degrees to spare. The loop gain was the better lever. Stage 2's diode load is now a third wider (20/40 um, 16 fingers), which lowers the stage's gain to about 1.1 and the loop gain at ss from 4.0 to 3.0, and moves the stage 2 pole up. With C_F back down to 160 fF the extracted core gives 59.5 degrees at `slow_lowrc`, 275 MHz at `fast_highrc`, 437 MHz and 62.06 dBOhm at fast, and 7.35 pA/rtHz of noise at slow and 70 C (`tia_loop`, `ac`, `noise`, at the time). The replica's stage 2 load follows at the replica's scale. In this revision, with every drawn block extracted, `signoff run signoff/kregfront.toml` gives 59.96 degrees at `slow_lowrc`, 276.6 MHz at `fast_highrc`, 62.04 dBOhm at fast and 5.93 pA/rtHz.

**Replica threshold off centre.** With R_F and code current scaled as planned, the replica sat 14 to 17 mV toward the idle level at slow and `slow_lowrc` (`tia_op`, `threshold_offset_mv`). The cause is the replica's third stage, which carries R_F's current. For the same code that current is half of the core's, but the stage was drawn at a quarter of the core's widths, so at ss it ran at twice the core's current density and compressed. A longer R_F in the replica moved the offset the wrong way at the other corners (l = 12 um gave worst one and worst zero of 52/35 mV at `slow_lowrc` and 41/63 mV at `fast_highrc` in `prbs`). The replica's third stage and its load are now at half scale and R_F is the core's again. `tia_op` then gives offsets of 2.3 to 5.1 mV at the five corners, and `prbs` gives worst one and worst zero of 48/38 mV at `slow_lowrc`, 55/53 at slow, 56/50 at tt, 42/40 at fast and 51/53 at `fast_highrc`. The replica draws 416 uA at tt (it was about 300 uA) and 1.14 mA at fast, so the regulator carries 6.3 mA at fast.

**Loop break that survives extraction.** `tia_loop` opened the loop between two subcircuits that exist only in the schematic, so it could not run once the core is extracted. R_F and C_F now return to a fifth port `fb`, which the channel top ties to `out`, and the bench opens the loop between `out` and `fb`. The replica has the same port so both loops are opened the same way.

**Resistor widths.** The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. R_F is now 2.85 um wide and 9.78 um long. Scaling the old 2 by 6.5 um resistor to 9.3 um gave 1.20 kOhm at tt instead of 1.26 kOhm, because the end resistance does not scale with the width. The well dividers are 1.41 um wide with their lengths scaled by 1.41. At slow `tia_op` gives R_F at 1.43 kOhm and the wells 301 mV below `vreg`, as before.

**Current at fast.** The inverters sit on a fixed rail, so their current spreads about 8 to 1 from slow to fast. Supply power in use (`power_corners`, `test` low) is 1.36 mW at slow, 3.83 mW at tt and 10.50 mW at fast (`signoff run signoff/kregfront.toml`, drawn blocks from their merged extractions, comparator clock gated). At fast the regulator carries less than the 5.30 mA that the channel draws from `vdd` in use, and 7.84 mA in test mode with the replicas on (`ldo_loop`, `i_channel_ma`, 7.81 mA at `fast_highrc`). With Magic's one-device-a-finger extraction the test-mode load was 8.11 mA, just over the 0.1 to 8 mA for which the regulator was designed; the merged extractions take the kit's width shift at the devices' total width, as the schematics do, and bring it inside. `ldo_loop` opens the loop on the channel's own load too, where it keeps 117 degrees and 19.0 dB at fast. The price of the fast corner is the regulator's 8 mA point. The follower's resonance sets the gain margin there (12.5 dB at tt, the worst of the five corners, `ldo_loop`).

## Layout of the TIA core and buffer

The core and the buffer are drawn by `layout/tia_core.tcl` and `layout/tia_buffer.tcl` from the kit's Magic generators, and `signoff run signoff/tia_core.toml` and `signoff/tia_buffer.toml` pass DRC and LVS. The core is 80.6 by 50.7 um and the buffer 54.7 by 50.6 um, most of it the buffer's well divider.

**Wiring capacitance on the stage outputs.** The first extraction lost 7 degrees of loop margin at `slow_lowrc` against the schematic (45.7 against 52.6). About 75 fF sat on each of `stage1`, `stage2` and `out`, mostly m1 drain strips facing source strips along every finger and m2 bars across the whole finger width. The generator's `viadrn -40 viasrc +40` now puts metal only over the end of each strip where its bar runs, and the bars are 0.4 um wide at the strip ends. That brought the margin back to 47.7 degrees before the loop-gain change above.

**Resistor model names.** Magic extracts the width-specific resistor models (`res_high_po_2p85`, `res_high_po_1p41`), so the schematics name those. R_F is 2.85 by 9.6 um, which gives the old 1.23 kOhm at tt. Each divider is drawn as equal segments in one guard ring (3 + 11 in the core, 6 + 22 in the buffer), and each segment is listed in the schematic because each carries its own contact resistance. The well node sits within 2 mV of the old divider's. The own bench `tia_op` then lost its R_F figures, because the width-specific model wraps the kit's resistor in one more subcircuit; it now reads `xtia.xrf.x0.rhead` and `rbody`, and a .noise run at slow, 70 C shows R_F giving 47% of the input noise power (schematic), so R_F still makes its noise.

**Rule checks met on the way.** A MIM sat within 1.34 um of an unrelated m3 line (capm.11), a via2 sat under the buffer's well MIM plate (capm.8), and m3 ran too close to a wide plate (met3.3d). Each was moved. With C_F cut to 160 fF, R_F's m3 lead no longer reached the smaller bottom plate and LVS found R_F open at `in`. The lead now turns up into the plate.

**An extraction artefact on C_F.** Magic counts m4 over m3 inside the MIM as wiring, because its capacitor plane does not shield between them. That adds about 12 fF from `fb` to `in` beside C_F, so the extracted figures are slightly pessimistic. The channel top keeps its 30 fF estimate for `in` on top of the 31 fF that the extracted core carries, which is pessimistic too.

## Simulation from merged extractions

Magic extracts one transistor a finger, so the channel with its six drawn blocks held 1,276 transistors against the schematics' 240, and `prbs` at tt took 5.3 times the schematic's CPU time (275 s against 52 s on an idle machine of this kind, `signoff sim signoff/kregfront.toml prbs --corner tt` with and without `--schematic`). On a busy machine every `prbs` run then passed signoff's 30-minute time-out. `make merged` now extracts each drawn block flat from its GDS with capacitance only (`layout/extract.tcl`) and merges its parallel fingers (`layout/merge_fingers.py`): fingers with the same model, length, gate, bulk and pair of source and drain nets become one device with the summed width, `nf` set to their count and the junction areas and perimeters summed by net. Every capacitor that Magic writes is kept, and resistor segments stay as drawn. The configurations point each drawn cell at its merged netlist (`extracted` in the cell's entry), and signoff matches it against the schematic and against its own extraction's capacitance. The merged device is one multi-finger device as in the schematic, not `m` copies, so its mismatch is one draw for the whole gate area.

| Block | Transistors, Magic | Transistors, merged | Capacitance |
|---|---|---|---|
| `tia_core` | 296 | 14 | 371.3 fF |
| `tia_buffer` | 136 | 6 | 192.6 fF |
| `tia_replica` | 260 | 23 | 538.5 fF |
| `buffer_replica` | 160 | 13 | 364.2 fF |
| `injector` | 166 | 116 | 1292.6 fF |
| `comparator` | 262 | 62 | 470.7 fF |

With the merged netlists `prbs` at tt took 98.5 s of CPU against 67.5 s on the schematics (1.46 to 1, and 1.42 in a second pair), where Magic's own extraction took 422.8 s in the same session (6.26 to 1, the machine about half loaded). Its margins at tt agree with Magic's own extraction within 0.002 mV (47.718 and 51.328 mV against 47.720 and 51.327 mV). Nets that the layout labels keep their labels, and the others take the schematic's name where the two transistor graphs give one net a class on each side, so the benches' probes of inner nets (`dump` in the injector, `stage1` and `stage2` in the core) still find them.

**CI's time.** `bash .ci/run` in a fresh clone on a machine with 8 cores took 5 min 23 s and 29.8 core-minutes (user and system, `/usr/bin/time`), and the schematic `prbs` at tt took 57.2 s of CPU on the same machine right after it (86.6 s on the merged extractions, 1.51 to 1). A second run, after changes to documents and a test only, took 6 min 33 s and 37.8 core-minutes, with 65.6 s for the schematic `prbs` right after it, so the machine itself ran about 15% slower. A third, after two bench comments changed, took 33.4 core-minutes. The last CI recorded before this revision, on Magic's one-device-a-finger extraction, took 106 core-minutes on another machine, whose schematic `prbs` time was not recorded. A fourth, after changes to documents alone, took 22 min and 129.2 core-minutes on a slower machine with 8 cores, whose schematic `prbs` at tt took 258 s of CPU right after it, so there CI went past 120 core-minutes. CI is 30 to 35 times the schematic `prbs` on both machines, so on a machine where the schematic `prbs` takes 2 minutes it would take about 60 to 69 core-minutes, against an aim of 60. The whole channel's `signoff run` takes most of it. In the first CI run of this revision its run folders give 685 s for the 65 `decision` runs, 456 s for the five `prbs` runs, 218 s for `power` and 157 s for `in_use`; the last two then went from 20 ps steps to 100 and 50 ps with the same figures (94 and 92 s for five corners in `signoff sim`), and CI fell from 35.9 to 29.8 core-minutes. CI was not run on a busy machine.

**The kit's width shift follows the total width.** The kit shifts each corner's threshold by a term in 1/W, and for a device with `nf` it takes W as the device's total width. Magic's one-device-a-finger netlist gave each finger its own width, so at slow and fast the drawn blocks now simulate as their schematics do. The largest moves in the blocks' own rows are the buffer's gain at slow (-1.956 against -1.874 V/V, whose limit is -2.0), the replica's transimpedance error at slow (2.95% against -0.38%) and the core's bandwidth at slow (544.5 against 530.9 MHz). At tt nothing moves by more than 0.2 MHz or 0.001 dB. The silicon's fingers are narrow, so the one-device-a-finger netlist may be the closer of the two at the slow and fast corners, and the kit's models do not say which is right. The core and its replica are merged alike, so the threshold still tracks.

**Mismatch figures.** The mismatch rows were run on both netlists with the same 20 seeds (`signoff run signoff/kregfront.toml` for the merged netlists, `signoff sim signoff/kregfront.toml decision --corner tt,slow,slow_lowrc --samples 20` and `injector --corner tt --samples 20` with the `extracted` keys taken out for Magic's own). The draws are not the same devices, since a finger and a merged device each get their own, so the comparison is between the two sets' statistics. No sample made a wrong decision on either.

| Figure | Merged: mean, sigma, worst | Magic's own: mean, sigma, worst | Without mismatch, merged against Magic's |
|---|---|---|---|
| `decision` margin at tt | 46.0, 4.0, 33.8 mV | 44.8, 4.8, 36.2 mV | 50.09 and 50.10 mV |
| `decision` margin at slow | 48.1, 4.0, 36.4 mV | 46.5, 4.6, 37.9 mV | 52.75 and 51.89 mV |
| `decision` margin at `slow_lowrc` | 32.4, 5.0, 22.4 mV | 29.3, 5.2, 19.0 mV | 32.05 and 31.17 mV |
| `injector` error over mismatch at tt | 0.110, 0.090, 0.364 dB | 0.092, 0.090, 0.344 dB | 0.065 and 0.065 dB |

The standard error of a difference of two means of 20 samples is about 1.4 to 1.6 mV here, so the means agree within their sampling error at tt and slow. At `slow_lowrc` the merged mean is 3.2 mV higher, 0.9 mV of it the width shift without mismatch, and the remaining 2.3 mV is about 1.4 standard errors. The sigmas agree within what 20 samples can tell (a variance ratio of 1.45 at most, against about 2.5 for 5% significance).

**A stale extraction file.** Magic's `ext2spice` reads its `.ext` files from the working folder only, not from the extract path. With an old `.ext` left in the working folder it quietly wrote the old netlist, and with none it wrote nothing. `layout/extract.tcl` therefore changes to the cell's own build folder before extracting, and make removes the old netlist first.

## LDO

**Pass device width.** One wide pass device fell outside the kit's width bins. It is now a 20 um device with m=200 on the kit's own subcircuit. `m=` stands only on kit devices inside the regulator, never on an instance of a subcircuit of ours.

**Leakage at ff and 70 C.** At minimum length the pass device leaked enough at fast with 0.1 mA load to pull `vreg` up. L = 0.5 um fixed it.

**Fast loop unstable at fast, light load.** With only the Rz-CF branch, the fast loop rang at fast. The M10 drain X now carries 102 pF of MIM to `vdd`, CF is 25.6 pF and Rz is 5 kOhm, above 1/gm10 at both loads. The slow loop's C_M is 16 pF, which puts its crossover well below the fast loop's. `ldo_loop` gives 58/57 degrees (light/heavy) at tt, 62/81 at slow and 75/50 at fast, and 82 to 86 degrees on the slow loop.

**Start-up overshoot.** The first start-up ran 81 mV over 1.40 V, because VG sat low while the bias came up and the pass device conducted freely. VG is now pulled to `vdd` by a PMOS until the bias is up, and `vctl` is held low by the same signal. `ldo_start` gives no overshoot at any corner.

**Start-up settling at slow.** The first error amplifier settled `vreg` in 10.3 us at slow, over the 10 us limit. A larger tail current and an lvt pair of 2/1 um in moderate inversion, which slews faster into C_M, brought it to 6.45 us at slow (5.0 us at tt, 5.5 us at fast).

**X window at ff and light load.** In the first cut X was M10's drain, and VG - VSG(M7) had to fit between Vdsat(I5) and `vreg` - Vdsat(M10). With the pass device's lvt threshold at 0.58 V at ss and 0 C and 0.24 V at ff and 70 C, VG spans from 0.87 V (slow, 8 mA) to 1.78 V (fast, 0.1 mA), so X needed about 1.3 V of span and could not fit. At fast, 1.98 V, 0.1 mA, M10 left saturation by 228 mV (349 mV at `fast_highrc`) and the fast loop's DC gain fell to 2.4, so `ldo_fast_pm_light` passed only because the loop had no gain. The revision below mirrors M10's current into X, which gives X the whole supply as its window.

**Supply rejection of the regulator alone.** `ldo_op` gave 16 dB from `vdd` to `vreg` at 100 kHz at slow and 9.2 dB at `slow_lowrc`. The error amplifier was not the cause, since with `vreg` held it passes only -22 to -27 dB from `vdd` to `vctl` at every corner (`ldo_op`, `ea_psr100k_db`). M7 sat in triode at slow and 5 mA (M8, a standard-threshold device, needed y at 0.80 V with VG at 0.92 V), so VG followed X by only 0.66 and X had to move 1.7 V for every volt on `vdd`. On top of that the pass device has a gm/gds of only 9.6 at slow. An lvt M8 and a wide lvt M7 in its own well fixed the follower.

**Load steps.** A load step from 0.1 to 5 mA in 100 ns took `vreg` down by 1.31 V at tt (`ldo_step`), to where the bench's NMOS load itself starves, and it took 5 us to settle. X carried 128 pF that only I5's 25 uA pulled down. The revision, reviewed as a plan before it was designed, is:

- M10 no longer drains into X. It drains into an lvt NMOS diode, mirrored to a PMOS diode on `vdd`, and an eighth of that current returns to X against I5. M10 runs at 48 uA and keeps at least 207 mV over its Vdsat, and every mirror device keeps at least 142 mV, at every corner and load from 0.1 to 8 mA (`ldo_op`). The light-load clamp is gone, and the divider now draws 0.2 mA as the minimum load.
- X carries CF (4 pF) and C_X (5 pF to `vdd`) in place of 128 pF, so 0.45 of a `vreg` step reaches X at once.
- Two current comparators watch a copy of M10's current. When a droop cuts it below 2/3 of its rest value, MA pulls X down with eight times the excess. When a rise lifts it above 1.5 times, MB and MC pull X and VG up. Both are off at rest, so the small-signal loop does not see them.
- The output capacitor is 180 pF.

With 100 ns edges the step now gives 89 to 113 mV of undershoot and 92 to 117 mV of overshoot, and settles within 2 mV in 0.23 to 1.77 us (`ldo_step`, five corners). That misses the 100 mV and 1 us aims at four corners and stays in the pending list. With 1 ns edges it gives 208 to 230 mV of undershoot and 181 to 232 mV of overshoot, recorded only.

**The reviewed plan's fast loop was unstable.** The review found that the planned 0.6 coupling to X with a 36 pF output capacitor puts the heavy-load crossing near 0.6 gm_pass/(2 pi C_out), above the follower's own resonance near 80 MHz. A scratch run of the plan at tt gave -78 degrees at 5 mA. With 0.45 coupling and 180 pF the 8 mA crossing sits at 22 to 30 MHz. A 1:2 mirror gave 26 degrees at light load because gm_eff/CF sat above the crossing, so the mirror is 1:8. Rz is about 200 Ohm, above 1/gm of the pass device; the first cut's rule that Rz exceed 1/gm10 no longer applies, since M10 no longer drains into X.

**Linear pull alone was too slow, and the first comparators oscillated.** With the coupling low enough for the 8 mA margin, the linear loop alone gave 1.13 V of undershoot at tt. Comparators that drove X through a voltage node went into a relaxation oscillation of about 250 mV. Rectified currents mirrored at a finite ratio, with thresholds at 2/3 and 1.5 times the rest current, are stable. Stronger comparator gains (12/4/4) met the 100 mV aim at every corner but fell into a limit cycle at 5 mA at `fast_highrc` after 1 ns edges, so the gains are 8/3/3.

**Junction areas moved the follower's resonance.** With placeholder junction areas the 8 mA margin looked fine. With M7's real areas (240 um wide) it fell to -8 degrees at tt (`ldo_loop`). C_X went from 3.3 to 5 pF.

**Two slips in the new regulator benches.** The first `ldo_op` counted the current of the copy that holds `vreg` for the error amplifier's own rejection, so that copy now has its own supply. The first `ldo_step` let each settling window take in the first sample of the next edge, which its known-answer tests caught, and windows now end before the next edge.

**Start-up overshoot after the revision.** The first revised circuit overshot by 135 to 153 mV at tt (`ldo_start`). The small X, I5 and MA held X low during the supply ramp, and with y floating the lvt M8 held VG low before `hold` was asserted. A 50 kOhm resistor from y to `vss` keeps M8 off while the bias comes up, and X is held at `vdd` and the droop drive off during `hold`. Overshoot is now 0 mV at every corner and settling takes 3.95 to 6.36 us (5.72 us at `fast_highrc`, where the first cut took 9.0 us because X was pinned at the top of its window). A 26 pF C_M shortened the step's settling tail but slowed start-up at slow to 9.6 us, so C_M stays at 16 pF.

**Figures of the revised regulator.** Before the follower's damping below, fast-loop margins were 54.3 to 63.8 degrees at 0.1 mA (DC gain 417 to 1010), 81.8 to 89.8 at 5 mA and 75.6 to 88.4 at 8 mA, and the slow loop kept 85 to 86 degrees (`ldo_loop`, five corners). The regulator alone rejects 32.9 to 40.0 dB at 100 kHz (`ldo_op`). The light-load margin at fast is 0.7 degrees under the 55 degrees the plan aims at. The regulator draws 427 uA at tt with no load and 524 uA at fast. The stretch row `ripple_10m` fell from 19.3 dB to 11.4 to 13.7 dB, because C_X shrank from 102 pF to 5 pF and X no longer follows `vdd` at 10 MHz. M9 is 86 mV out of saturation at `fast_highrc` with 0.1 mA (VG at 1.81 V); MC lifts VG on a rising step there.

**The follower's ring hid behind the phase margin.** `ldo_loop` now prints the gain margin, the smallest of -|T| where the fast loop's phase passes -180 degrees. With the estimated wire loads on `vg` (60 fF along the pass array), `x` (15 fF) and `y` (10 fF) added, it gave 7.7 dB at 5 mA and 5.0 dB at 8 mA at tt, and 5.3 to 6.9 dB at 8 mA over the five corners (schematic). From the fast loop's crossing near 28 MHz up to 80 MHz the loop gain stayed within 5 dB of unity, and its phase passed -180 degrees at 71 to 79 MHz. The cause is the follower's own loop. M7 drives `y`, a high-impedance node, and M8 feeds back onto the 17 pF pass gate, so its two poles sit close to a double integrator and ring with a Q near 9. A series branch of about 4 kOhm (res_high_po_0p69, 11 um) and 4 pF from `y` to `vss` makes `y` resistive above a few megahertz, so the follower's loop crosses with one pole. We tried 4 kOhm with 2 pF and 6 kOhm with 2 pF first. Both met 10 dB, but the first left 52.7 degrees of phase margin at 8 mA and the second 11.1 dB of gain margin (tt). With 4 kOhm and 4 pF, `ldo_loop` gives gain margins of 12.5 to 14.3 dB at 8 mA and 15.0 to 16.2 dB at 5 mA at the five corners, phase margins of 52.2 to 63.7 degrees at 0.1 mA, 66.5 to 75.8 at 5 mA and 56.2 to 72.5 at 8 mA, and 85.4 to 86.2 degrees in the slow loop (`signoff sim signoff/kregfront.toml ldo_loop`, schematic). The price is the phase margin at 5 and 8 mA, which fell by about 15 degrees, and about 8 mV more undershoot in the 100 ns load step at `fast_highrc` (120.5 mV against 112.6 mV). The row `ldo_gain_margin` holds the gain margin at 10 dB or more, and the planted fault `ldo_damping_left_out` takes the branch's capacitor out again.

**Margins on the channel's own load.** `ldo_loop` also opens the fast loop with the channel's core, buffer and both replicas in test mode on `vreg`, so the margins belong to the load that ships as well as to the three current sinks. The figures (`pm_channel_deg`, `gm_channel_db`, `i_channel_ma`) are printed at each corner with no row of their own.

## Comparator

**Kickback onto the channel.** The first StrongARM took `out` and the replica on its latch pair directly, and every decision kicked both nodes. A static PMOS preamp (pfet_01v8_lvt pair, W L = 10 um^2 each) now sits ahead of the latch.

**Bit memory at slow.** The whole-channel PRBS bench at slow (`prbs`, slow) counted 31 errors, although the margins at the sampling instants were 75 mV for a one and 38 mV for a zero. A zero that followed a one was read as a one. At every reset the latch's input pair kicked the preamp outputs by up to 350 mV, and at ss the 40 uA preamp needed more than a nanosecond to recover, so it still held the previous bit at the next edge. Twice the preamp current and load width cleared it: 0 errors at slow, also with the logic's outputs 1 ns late. A smaller latch pair also cleared it, but slowed the decision to 785 ps.

**Decision time at slow.** `cmp_delay` gave 620 ps from clock to `dout` at slow with +-10 mV and a common mode of 0.50 or 0.75 V, against 0.5 ns. The cross-coupled PMOS are now lvt (6/0.35 um), the tail switch grew from 16 to 24 um with a clock inverter twice as strong, the reset NMOS grew from 0.5 to 1 um so the latch resets in about 0.35 ns at ss, and the NAND SR latch became a latch that pulls each side down straight from the opposite output, with a weak keeper. `cmp_delay` now gives 480 ps at slow, 484 ps at `slow_lowrc`, 467 ps at ss, 70 C and 307 ps at tt. The capture edge comes 1 ns after the `clk_cmp` edge, and the kit's dfrtp_1 needs 0.31 to 0.40 ns of setup at ss, so the slack at ss, 70 C, 1.62 V is 133 to 228 ps (it was -20 to 75 ps at 0 C before). The comparator draws 140 uA at tt.

**A wider latch pair brought back the bit memory.** A 28 um latch pair with a 32 um tail decided in 423 ps at slow, but `prbs` at slow counted 5 errors, zeros after runs of ones read as ones. The wider pair loaded the preamp outputs, and the slow reset through the 0.5 um NMOS kicked them down by up to 450 mV. The pair stays at 12 um and the speed came from the changes above.

**The preamp still remembered the last bit.** A mismatch sample at slow decided a zero as one although it crossed the threshold 0.5 ns before the edge, because after a run of ones the preamp's outputs had not recovered (about 9 mV of overdrive was needed after seven bits of the other sign). Two NMOS now short `ap` to `an` while either latch output is high, from the decision until the latch resets after `clk` falls, so every reset phase starts the preamp from zero without an extra clock phase. `cmp_delay` prints the smallest overdrive decided right after seven bits of the other sign (`memory_mv`). On the schematic it is 1.5 mV at slow.

**Drawn, the comparator was slower.** Extracted, the first drawing took 715 ps at slow from 5 mV into the self-test's flip-flop (`signoff run signoff/comparator.toml`), against 391 ps on the schematic, and its memory was 4 mV at slow. The lines of `ap` and `an` ran side by side (27 fF between them, a Miller load on the preamp's differential output, which reached 17.5 mV 0.4 ns after the edge against 39 mV on the schematic), `dout` and `doutb` shared 10 fF and `clkb` carried 22 fF. The pairs' lines are now apart (8.7, 3.5 and 3.9 fF between `ap` and `an`, `dout` and `doutb`, `outp` and `outn`), the latch input pair is 42 um, and the clock inverter's NMOS, the reset devices, the equaliser, the set and reset inverters and the output latch are twice their first widths. The delay is 617 ps at slow and 252 ps at tt, still over the 500 ps that leaves the flip-flop its setup time at ss, and stays pending. `cmp_delay` (drawn) gives a memory of 3 mV at slow and 2 mV at `slow_lowrc`, and 628 and 650 ps from +-10 mV. At the fast crossings the memory is 5 to 6 mV (`make crossings`); its cause there was not analysed. Every PRBS and decision row still makes no error at slow, because the eye there is 20 mV or more, where the comparator decides faster.

**The clock ran in use.** With `test` low only the preamp's bias stopped. The chip's `clk_cmp` kept running the clock inverter, the tail switch and the latch, the preamp outputs swung 1.15 V pp with no bias to hold them (the comparator alone at tt, schematic), and 2.03 mV pp of clock kick reached `out` every period at tt (2.19 mV at slow and 1.93 mV at fast, own bench `in_use`). That is about 1.5 uApp at the TIA input. The clock inverter is now a NAND of `clk` and `test`, one half beside each latch half. In each NMOS stack the static `test` device (lvt, 24 um) sits at the `vss` end, so in test mode the middle node waits at `vss` and `clkb` falls through the `clk` device (lvt, 12 um) alone, 21 ps sooner at slow than from the 16 um inverter before it. A 19.2 um PMOS on `test` holds `clkb` at `vdd` in use against the `clk` devices' gate coupling, which still puts a spike of 50 to 70 mV on it at each edge. With `clkb` high the tail switch is off and both latch outputs are held in reset, so the equaliser stays off and the output latch keeps its state. The stacks' middle nodes charge once to about a threshold below `vdd` and then float. `in_use` now gives 9.3 to 10.8 uV pp on `out` over the five corners against an own limit of 100 uV. The block grew from 81.3 by 42.0 um to 82.7 by 44.9 um, and its delay at slow fell from 617 to 592 ps on Magic's one-device-a-finger extraction (583.5 ps on the merged one, `signoff run signoff/comparator.toml`). Its memory is 2 mV at slow and 1 mV at `slow_lowrc` (`cmp_delay`), and still 5 and 6 mV at `fast_highrc` and at `fast_highrc` with 1.62 V.

**A quiet channel stopped the trapezoidal rule.** With the clock gated, `power` (which runs the channel in use for 200 ns) stopped at 132 ns at slow and `slow_lowrc` with "timestep too small", whatever the maximum step, KLU or gmin. We did not find the node behind it: ngspice named a different one in each run, and the stacks' floating middle nodes were still charging slowly when it stopped. Gear integration runs through, and gives the same power as the trapezoidal rule within 0.02% at tt and fast.

## Injector

**Narrow-width error.** Narrow unit sinks and cascodes made the injector's current depart from the reference by the kit's narrow-width effect. Every sink and cascode now uses 2 um fingers, and the error against the photodiode path is 0.06 dB at every corner (`injector`).

**Switching glitch.** The off side of each main steering pair dumped into `vdd`, so the pair's common node swung by about 0.7 V at every bit and emptied its charge into the TIA input at each rising bit. `out` moved the wrong way by 78 mV at fast (own bench `glitch`, which steps code 12 after a long idle with the comparator clock stopped). The off current now goes to a node `dump` that is held at the level of `in` by a 10 uA OTA and a native follower (nfet_03v3_nvt, whose low threshold keeps its gate inside the OTA's range at ss and 0 C), with a 20 uA sink that keeps the follower on when every bit is steered to `in`. The steering switches are also narrower (1 um for bit 3), because their own channel charge left a 9.5 mV spike at each falling bit. The glitch is now 1.0 to 4.8 mV, which at slow is the level that a photodiode step of the same size gives. The half-weight copy still dumps into `vdd`, since `code` is static. Input capacitance with every bit off is 7 to 9 fF (`injector_dc`).

**First level loop too slow.** With a 5 uA OTA and 0.2 pF on the follower's gate, `dump` jumped by about 50 mV at each bit and took over 10 ns to return. With 10 uA and 50 fF it returns within 13 mV of `in` 4 ns after a bit at `slow_lowrc`, and its step response overshoots by less than 0.7% (`injector_dc`).

**Layout.** `layout/injector.tcl` draws the block at 241.8 by 66.7 um. The unit sinks (4/2 um in two 2 um fingers, each with a 4/0.5 um cascode beside it) sit in one main row in the mirrored order `3 2 3 1 3 2 3 r 0 3 2 3 1 3 2 3`, so every bit and the reference share one centroid, with two dump sinks and a dummy at each end. The half-weight copy has its own row below in the same order at half size. The steering pairs sit beside the rows with their `in` sides grouped, which keeps `in` short between the OTA input and its switches. Every net runs on an m3 track along its row, and `in` and `rin` take the tracks nearest the devices. The first extraction gave a code-12 step of 37.4 uA at `in` against 39.8 uA on the schematic, because bit lines ran beside the follower's gate and kicked it at every edge. The logic tracks now lie beyond the analog ones with a free track between, and the extracted error of code 12 is -0.7% (`signoff run signoff/injector.toml`). The extraction also gave the wire estimates of `in` and `rin` in the channel top (23 and 4 fF).

**Copy row off the main row's centre line.** The half-weight copy's row shares the main row's horizontal centre, but its devices sit 14.08 um above the main row's (row centre lines at 5.17 and 19.25 um in `layout/injector.tcl`), so a threshold gradient across the block shifts the copy's sinks against the reference sink in the main row. A copy sink (2/2 um at 2.5 uA) runs at a gm/Id of 11.9 to 13.2 per volt from ff at 70 C to ss at 0 C (a DC sweep of the kit's nfet_01v8 alone), so at code 12 the copy's 30 uA moves by at most 0.40 uA for each millivolt of threshold difference, or 0.87 mV of `ref` through the replica's transimpedance (2.2 kOhm at most). A gradient of g uV/um across the 14.08 um thus moves `ref` by at most 12 uV for each uV/um of g. Using the copy's whole 2 mV share of the decision budget would take a gradient of about 160 uV/um (160 mV/mm) across the block, so we leave the row where it is rather than split it around the main row.

**Note on running the decks by hand.** `signoff` runs ngspice in its HSPICE compatibility mode. A deck run directly gave 597 ps where `signoff` gave 620 ps, until `set ngbehavior=hsa` went into `.spiceinit`.

## Test mode

The replicas, the comparator and the injector's reference serve only the self-test, so a `test` input powers them down in use. Each replica sits on its own rail behind a PMOS header (1000 um in `tia_replica`, 900 um in `buffer_replica`, 20 um fingers) driven by an inverter of `test`. The headers drop a few millivolts, and the two widths were chosen so that the threshold's shift from both drops together is 0.27 mV at fast (schematic). The comparator's bias resistor has an NMOS footer and its bias node a PMOS pull-up, so its tail is fully off, and the injector's reference is pulled to `vss` through an NMOS.

**Entering test mode.** Raising `test` powers the replicas, a load step on `vreg` that grows with the corner's current. The own bench `test_entry` raises it at 0.2 us (schematic regulator, drawn blocks from their merged extractions, this revision). `vreg` moves by 28.6 mV at slow, 38.3 mV at tt and 57.5 mV at `fast_highrc`, and settles within 2 mV, with `ref` within 1 mV, in 0.83 to 1.99 us (the longest at `fast_highrc`). The production test therefore raises `test` 3 us before `enable`.

**Leaving test mode.** Lowering `test` takes the replicas' load off `vreg`, which then rises until the regulator's loop catches it. The own bench `test_exit` lowers `test` at 0.2 us with code 12 on the copy (schematic regulator, drawn blocks from their merged extractions). `vreg` rises by 22.5 mV at `slow_lowrc`, 37.5 mV at tt and 69.9 mV at `fast_highrc`, and `out` moves by 10.4 to 31.8 mV. `out` is back within 1 mV of its final level, and `vreg` within 2 mV, 0.70 to 1.58 us after the fall (the longest at `fast_highrc`). The production test therefore waits 2 us after lowering `test` before the first light, and the regulator was left as it is.

**Threshold drawn as the core.** With schematic replicas of multi-finger devices, `ref` sat 10 to 12 mV off the eye's centre at sf and 2 to 3 mV the other way at fs, because the kit shifts a device's corner threshold by its finger width while the drawn core is one device a finger. Both replicas are now drawn with the core's and buffer's finger widths, and every channel bench runs them extracted. The first headers, in 5 um fingers, put 400 devices into the extracted replicas, half their count, and `prbs` took 8 min 38 s at tt. In 20 um fingers the headers are 100 devices and `prbs` takes 5 min 46 s with the default solver (same margins within 0.02 mV). With KLU as the solver (`.options klu` in the deck) it takes 4 min 11 s on one core at tt (251 s of CPU, the machine about half busy) with the same margins within 0.01 mV, and 4 min 36 s inside a whole `signoff run` beside other simulations. `decision` stays on the default solver, because with KLU one of its operating points at `slow_lowrc` converged only through ngspice's transient fallback.

## Mismatch

A transient sample of the whole channel costs over half a minute, so the decision's mismatch is screened by operating points. `decision` first solves three of them (no current, a sent zero, a sent one), which give both eye halves of `out` against `ref` and the threshold's offset from the centre of the eye, and runs its transient only when the smaller eye half lies below a screen level. `make mismatch` takes 200 samples at each of tt, slow, `slow_lowrc` and sf with every drawn block extracted, and runs the transient on each sample below 0.85 of the nominal DC eye half, which takes in the three worst (the record fails otherwise). The offset's sigma from the operating points holds the replica chain against the main one and the copy's current. The comparator's own offset and its memory enter only the transients.

| Corner | Offset mean (mV) | Offset sigma (mV) | Worst DC eye half (mV) | Nominal eye half (mV) | Eye half over sigma | Transients | Wrong decisions |
|---|---|---|---|---|---|---|---|
| tt | -0.58 | 6.74 | 30.88 | 50.05 | 7.42 | 38 | 0 |
| slow | -0.08 | 7.41 | 30.45 | 51.90 | 7.00 | 51 | 0 |
| `slow_lowrc` | +4.10 | 7.31 | 14.20 | 31.86 | 4.36 | 57 | 0 |

No transient made a wrong decision (`doc/mismatch.md`). The worst transient margins are 29.7 mV at tt, 30.1 mV at slow and 11.9 mV at `slow_lowrc`. At tt and slow the nominal eye half is 7.4 and 7.0 sigmas, over the aim of 6, but at `slow_lowrc` it is 4.36, because the eye there is the smallest (31.9 mV) and the offset's mean already sits 4.1 mV toward the idle level. That miss stays pending. The sf corner's screen was stopped after 92 of its 200 samples and is not recorded.

**The replica's random part.** The replicas' stages 1 and 2 have three quarters of the core's fingers, about three times the gate area of a quarter-scale replica, which by area alone should bring the replica chain against the main one to about 4.5 mV. The operating-point sigma above, which leaves the comparator out, is 6.7 to 7.4 mV instead, because the main chain's own devices (4.2 mV at tt, schematic) and the copy's current add to it. A signed trim on `rin`, searched by `selftest` before the PRBS test, would take it further and is not built.

## Self-test logic in the benches

**Double clocking through the unknown band.** The first PRBS run counted 36 errors at tt. The logic clock entered Icarus through an `adc_bridge` with a band between 0.3 and 0.7 of the supply, so every edge gave Icarus two rising edges (0 to X and X to 1). Clock and control inputs now use a single threshold at half the supply. `dout` keeps the band, so a level the comparator never resolved still reaches the logic as X and counts as an error.

**Output delay of d_cosim.** ngspice's `d_cosim` puts 1 ns between an input event and the outputs unless its `delay` is set, so the injector stepped 1.3 ns after the logic clock instead of the 0.2 to 0.8 ns in the plan. The PRBS bench now sets 0.6 ns, the clock-to-Q of the kit's dfrtp_1 at ss, -40 C, 1.60 V with a light load.

**Samples before the first bit.** The PRBS figures of the worst one and worst zero first included the comparator edges before reset and enable, where the threshold is still settling. They now skip the five edges before the first PRBS bit.

**A stopped comparator clock voided the run.** The planted fault that holds `clk_cmp` at DC in the PRBS testbench first gave no figure at all, because the measurement of the sampled margins found no clock edge and stopped, and `signoff` does not count a run without a value as a catch. The self-test's own count does not need the clock edges, so `prbs` now prints `errors` (64 with the stopped clock, every sent one missed) and `decisions = 0`, and leaves out the margins that have no sampling instant.

**Logic testbench slips.** A wrong PRBS feedback tap that still gives a 127-bit sequence (`prbs[6] ^ prbs[3]`) leaves every error and `done` count exactly as before, so checking those counts alone passes it. The logic bench now compares `bit` at every cycle with its own PRBS-7 of x^7 + x^6 + 1, and that is what catches the planted tap fault. Icarus also reported only "syntax error" for a function argument named `before`, which is a reserved word of SystemVerilog (from `solve ... before`).

## Self-test block in the flow

**Setup miss with stock synthesis.** The first routed block missed setup by 0.61 ns at the slow corner (ss, 100 C, 1.60 V, maximum RC) with the 5% derate. ABC had built the `errors` incrementer as a ripple of seven half adders, behind a flip-flop whose clock-to-output is 0.86 ns there, and the flow's repair could not close it. With `SYNTH_ARGS = -noabc` four half adders remain and setup has 0.16 ns of slack.

**Removal on `rst_n`.** In one trial, a single buf_4 drove `rst_n` into all 36 flip-flops, and its 0.5 to 0.63 ns slew raised the removal time to 0.8 ns, which the flow's hold repair gave up on (RSZ-0064). A fanout limit of 10 in the SDC gives `rst_n` a buffer tree. Removal now has 0.23 ns at slow and 0.11 ns at fast. The `-noabc` run also passed without the limit, so we keep it only as margin.

The margins are thin (0.16 ns of setup at slow, 0.06 ns of hold at fast, from `signoff sim signoff/kregfront.toml flow` on the routed block with parasitics extracted at each corner's RC), and they were exactly the same on 2 and 4 cores.

## Model

The model (`model/`) is run by the command bench `model` at every corner. It simulates the blocks through `signoff`'s header and netlist (the TIA core in its own loop and with its input held, the buffer, the regulator with the channel's load current, and the injector), fits each inverter stage and the buffer with one pole, and compares its transimpedance at 100 MHz with the whole channel on transistors.

**Regulator noise counted twice over.** The first cut gave 7.8 pA/rtHz of input noise at tt and 70 C, where the `noise` bench gives 6.35 (`signoff sim signoff/kregfront.toml model noise --corner tt --at temp=70`, extracted TIA core and buffer). Two things were missing. The regulator's output noise was taken with an ideal load, and it is divided by 1 + Z_out Y_load once the channel loads `vreg`. Also, `vreg` reaches `out` through the buffer directly as well as through the TIA core, and the two paths partly cancel, because the buffer inverts what the core passes on. With the buffer's own `vreg` transfer in the model, it gives 6.21 pA/rtHz.

**ngspice's noise plot names.** After an operating point and two AC runs, the noise spectrum was plot noise2, not noise1, and the deck failed to find it. The decks now go to the plot before the integrated noise with `setplot previous`.

**Stages fitted inside the loop.** The first cut fitted each inverter stage with one pole from its transfer inside the closed loop. At slow the model then gave 254 MHz of bandwidth where the whole channel gives 357 MHz, because the third stage's in-loop transfer also carries the current that the feedback network brings forward from the input, and the fit hid the core's peaking. The stages are now fitted with the core's input and feedback node held (no feedback current at the output), the third stage's output impedance is taken from its own AC run, and the model closes the loop with the feedback network loading that impedance. Its bandwidth is now within 5% of the transistors' at every corner, and its loop margin at `slow_lowrc` is 61.1 degrees against 59.9 from `tia_loop`.

**Sensitivity at the fast corner.** The model first gave a sensitivity of 4.55 uApp at fast against the stretch limit of 4 uApp, with 2.7 to 3.6 uApp elsewhere. At fast the buffer's pole lies at 4.1 GHz, so the noise bandwidth reached 585 MHz, and the first stage's noise on the input capacitance and the buffer's own noise, which both rise with frequency, gave 263 and 158 nA rms of the 323 nA. A MIM on `out` in the channel top lowers the buffer's pole. With 0.5 pF the first model gave 3.76 uApp, but the model with the output impedance gave 4.15, so the MIM was made 0.8 pF (20 by 20 um). On transistors (`signoff sim signoff/kregfront.toml ac model`, extracted core and buffer) the sensitivity is then 3.75 uApp at fast and the bandwidth 263.8 MHz at `fast_highrc` (it was 276.4 without the MIM) and 280.6 MHz at slow. The price is margin in the self-test at slow, where `prbs` gives a worst one and worst zero of 37.5 and 26.7 mV against 52 and 50 mV without the MIM (no error at any corner). That is 4.5 sigma of the decision's mismatch at slow, against the 6.5 sigma of the decision budget. We first kept the MIM, because sensitivity is what the channel delivers in use and every binding row still held. Without the MIM the model gives 5.25 uApp at fast, with 0.3 pF 4.52 uApp, and with 0.5 pF 4.15 uApp (`signoff sim signoff/kregfront.toml model --corner fast`).

**Band limit taken off `out`.** The MIM traded the binding self-test for a stretch figure, and it cost most at slow (469 to 281 MHz of bandwidth, the worst zero from 50 to 27 mV), not at `fast_highrc` where its price had been quoted. It is off `out` again. The post-amplifier will set the receiver's noise bandwidth, so sensitivity will be judged at its output, and until then the stretch row `sensitivity` is printed as it falls and listed as pending. With every drawn block extracted (`signoff run signoff/kregfront.toml`) the bandwidth is 469.8 MHz at slow and 276.6 MHz at `fast_highrc`, `prbs` gives a worst one and worst zero of 51.1 and 51.1 mV at slow, and the model's sensitivity is 3.90 to 5.62 uApp (5.62 at `slow_lowrc`, 5.27 at fast).

## Ripple at 10 MHz

The stretch row at 10 MHz gives 11.8 dB at the fast corner against 20 dB. At 10 MHz the fast loop's gain is near one, so ripple reaches `vreg` through the pass device unless the pass gate follows `vdd`, and that is what C_X to `vdd` does. With C_X at 102 pF the row gave 19.3 dB, but X then moved too slowly for the load step. Three attempts were simulated at fast (`psr`, `ldo_loop` and `ldo_step`, schematic regulator):

| Change | 10 MHz (dB) | Margin at 0.1 mA (deg) | Load step, 100 ns (mV) |
|---|---|---|---|
| none | 11.81 | 54.3 | 104 / 92 |
| output capacitor 360 pF | 12.06 | 35.4 | 100 / 135 |
| C_X 20 pF to `vdd` | 15.95 | 48.0 | 149 / 172 |
| 10 pF from `vdd` to the pass gate | 11.72 | 53.5 | 107 / 94 |

None reaches 20 dB, and the one that helps gives up the load step and the margin, so the row stays missed.

## Planted faults

Each fault is a patch that `signoff` applies to a copy of the project. The figures without a fault come from `signoff run signoff/kregfront.toml --release` (schematic regulator, extracted TIA core and buffer, model on the same netlists). Those with a fault come from the same run's fault items, and for the injector fault from `signoff sim signoff/kregfront.toml injector model --corner tt` on a patched copy, and for the regulator's CF from `signoff sim signoff/kregfront.toml ldo_loop` at every corner on a patched copy.

| Fault | Slip | Caught by | Figure without and with it |
|---|---|---|---|
| `injector_reference_half_width` | injector reference sink at 2 um, half a unit's width | `injector_error` at every corner | transistors 0.065 and 6.23 dB at tt; the model's injector error 0.062 and 6.69 dB, its unit current 4.96 and 10.8 uA |
| `ldo_cf_left_out` | CF of Rz-CF left out | `ldo_fast_pm_light` at every corner | 54 to 64 deg, and -6 to 4.5 deg |
| `prbs_clock_stopped` | comparator clock of the PRBS testbench left at DC | `prbs_typical` | 0 errors, and errors counted |
| `logic_prbs_tap` | PRBS feedback from `prbs[3]` | `logic_bench` | 0 failures, and 336 |
| `logic_bit_reset` | `bit` left out of the reset | `logic_reset` | 0 unknown outputs, and 4 |
| `layout_well_on_vreg` (core's configuration) | PMOS well bars drawn on `vreg` | LVS | |

The model's fault moved only the injector figures of the model, as it should. Its transimpedance at 100 MHz still agreed within 0.18 dB.
