# Design notes

These notes keep the failures we met while bringing up the first cut of the channel, with the cause of each and what we changed. Every figure here comes from a schematic simulation with junction areas and the estimated wire loads in the channel top. Each names the bench and corner that made it, run with `signoff sim signoff/kregfront.toml BENCH --corner CORNER`. Nothing here is extracted yet.

## TIA core and buffer

**Loop gain too high with plain inverter loads.** The first core used bare inverters in every stage, which gave a loop gain near 8 and a phase margin well under 45 degrees, as the review predicted. Stage 1 now has a diode-connected inverter load (gain about 2.2), stage 2 a lighter one (about 1.4) and stage 3 a load that holds its gain near 1 so the output keeps its margin at ss. C_F is 100 fF MIM across R_F. The `tia_loop` bench now gives 86 degrees at tt, 54 at slow and 102 at fast for the main loop, with a DC loop gain T0 of 2.5 to 3.9.

**NMOS length.** A threshold-against-length sweep of nfet_01v8_lvt (own bench `vth_sweep`) at ss and 0 C gave about 574 mV at L = 0.25 um, so every TIA and buffer NMOS uses 0.25 um. The PMOS wells sit 302 mV below `vreg` (`tia_op`, slow) from a poly divider inside each block.

**Headroom at slow.** `tia_op` at slow, 1.62 V, 0 C shows every inverter device just above threshold: VGS - Vth is about +18 mV on the NMOS and |VGS| - |Vth| about +23 mV on the PMOS, with fT of 6.0 GHz and 2.8 GHz. At tt the same devices have 94 mV and 125 mV and fT of 14 and 6.3 GHz. The stage poles therefore sit lowest at slow, which is the corner with the least TIA phase margin (54 degrees). The core draws 352 uA at slow and 1.18 mA at tt. The stage gains at slow are 2.28, 1.48 and 0.85, and the buffer's is 1.92.

**Replica threshold offset.** The quarter-scale replica, fed half the code current, sits 14 mV toward the idle level at slow (`tia_op`, `threshold_offset_mv`), 9.8 mV at tt and 5.5 mV at fast. The swing for code 12 is 123 mV at slow, 117 mV at tt and 89 mV at fast. In the whole-channel PRBS bench the worst one and worst zero keep 65 and 45 mV from the threshold at tt, 75 and 39 mV at slow and 47 and 38 mV at fast.

**Loop margin at ss with low R and C.** At the crossing ss, 1.62 V, 0 C with low R and C (now the corner `slow_lowrc`) the main loop kept 43.2 degrees with C_F at 100 fF (`tia_loop`, slow_lowrc). The stage poles cannot reach 2 GHz there, so the margin has to come from the R_F-C_F zero. A sweep of C_F on the schematic gave 45.7, 47.8, 53.1 and 55.2 degrees at 130, 160, 250 and 300 fF. We took 250 fF in the core and the replica, which keeps the bandwidth at 376 MHz at fast and 231 MHz at `fast_highrc` (`ac`), above the 200 MHz row but under the 240 MHz that the architecture aims at. Transimpedance at fast is unchanged at 62.9 dBOhm.

**Replica threshold off centre.** With R_F and code current scaled as planned, the replica sat 14 to 17 mV toward the idle level at slow and `slow_lowrc` (`tia_op`, `threshold_offset_mv`). The cause is the replica's third stage, which carries R_F's current. For the same code that current is half of the core's, but the stage was drawn at a quarter of the core's widths, so at ss it ran at twice the core's current density and compressed. A longer R_F in the replica moved the offset the wrong way at the other corners (l = 12 um gave worst one and worst zero of 52/35 mV at `slow_lowrc` and 41/63 mV at `fast_highrc` in `prbs`). The replica's third stage and its load are now at half scale and R_F is the core's again. `tia_op` then gives offsets of 2.3 to 5.1 mV at the five corners, and `prbs` gives worst one and worst zero of 48/38 mV at `slow_lowrc`, 55/53 at slow, 56/50 at tt, 42/40 at fast and 51/53 at `fast_highrc`. The replica draws 416 uA at tt (it was about 300 uA) and 1.14 mA at fast, so the regulator carries 6.3 mA at fast.

**Loop break that survives extraction.** `tia_loop` opened the loop between two subcircuits that exist only in the schematic, so it could not run once the core is extracted. R_F and C_F now return to a fifth port `fb`, which the channel top ties to `out`, and the bench opens the loop between `out` and `fb`. The replica has the same port so both loops are opened the same way.

**Resistor widths.** The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. R_F is now 2.85 um wide and 9.78 um long. Scaling the old 2 by 6.5 um resistor to 9.3 um gave 1.20 kOhm at tt instead of 1.26 kOhm, because the end resistance does not scale with the width. The well dividers are 1.41 um wide with their lengths scaled by 1.41. At slow `tia_op` gives R_F at 1.43 kOhm and the wells 301 mV below `vreg`, as before.

**Current at fast.** `tia_op` at fast gives 3.20 mA in the core, 1.55 mA in the buffer and 1.19 mA in the two replicas, so the regulator carries 5.9 mA there. That is inside the 0.1 to 8 mA the LDO is designed for, but over the 5 mA of the phase-margin row, where the fast corner has its least margin (50 degrees). The whole-channel PRBS bench at fast runs with this load and passes.

## LDO

**Pass device width.** One wide pass device fell outside the kit's width bins. It is now a 20 um device with m=200 on the kit's own subcircuit, and none of our own subcircuits carries `m=`.

**Leakage at ff and 70 C.** At minimum length the pass device leaked enough at fast with 0.1 mA load to pull `vreg` up. L = 0.5 um fixed it.

**Fast loop unstable at fast, light load.** With only the Rz-CF branch, the fast loop rang at fast. The M10 drain X now carries 102 pF of MIM to `vdd`, CF is 25.6 pF and Rz is 5 kOhm, above 1/gm10 at both loads. The slow loop's C_M is 16 pF, which puts its crossover well below the fast loop's. `ldo_loop` gives 58/57 degrees (light/heavy) at tt, 62/81 at slow and 75/50 at fast, and 82 to 86 degrees on the slow loop.

**Start-up overshoot.** The first start-up ran 81 mV over 1.40 V, because VG sat low while the bias came up and the pass device conducted freely. VG is now pulled to `vdd` by a PMOS until the bias is up, and `vctl` is held low by the same signal. `ldo_start` gives no overshoot at any corner.

**Start-up settling at slow.** The first error amplifier settled `vreg` in 10.3 us at slow, over the 10 us limit. A larger tail current and an lvt pair of 2/1 um in moderate inversion, which slews faster into C_M, brought it to 6.45 us at slow (5.0 us at tt, 5.5 us at fast).

**X window at ff and light load.** `ldo_op` at tt shows X at 0.92 V with 0.1 mA and 0.67 V with 5 mA, and I5 and M10 more than 350 mV clear of the edge of saturation. At slow with 5 mA, X is 187 mV and I5 keeps 96 mV over its Vdsat. At fast (ff, 70 C, 1.98 V) with 0.1 mA, X rises to 1.35 V and M10 leaves saturation by 228 mV, although the light-load clamp (C1 and C2 in `ldo`) already draws 381 uA there. At fast with 1.62 V every margin is positive (M10 keeps 197 mV at 0.1 mA). The fast-loop margin at that condition is still 75 degrees, but only because the loop gain has collapsed (`ldo_loop`, fast, T0 of 2.4 against 121 at tt), so that row passes for the wrong reason. This stays open in the pending list.

**Supply rejection of the LDO alone.** `ldo_op` gives 29 dB at tt and 16 dB at slow from `vdd` to `vreg` at 100 kHz (EA gain 37.5 dB), below the 24 dB that the regulator should reach by itself. The channel's `psr` bench still gives 30.8 dB at slow at the TIA output, because the TIA output follows `vreg` at less than the 0.5 assumed in the plan. We keep the channel figure as the row and the LDO figure as a note.

## Comparator

**Kickback onto the channel.** The first StrongARM took `out` and the replica on its latch pair directly, and every decision kicked both nodes. A static PMOS preamp (pfet_01v8_lvt pair, W L = 10 um^2 each) now sits ahead of the latch.

**Bit memory at slow.** The whole-channel PRBS bench at slow (`prbs`, slow) counted 31 errors, although the margins at the sampling instants were 75 mV for a one and 38 mV for a zero. A zero that followed a one was read as a one. At every reset the latch's input pair kicked the preamp outputs by up to 350 mV, and at ss the 40 uA preamp needed more than a nanosecond to recover, so it still held the previous bit at the next edge. Twice the preamp current and load width cleared it: 0 errors at slow, also with the logic's outputs 1 ns late. A smaller latch pair also cleared it, but slowed the decision to 785 ps.

**Decision time at slow.** `cmp_delay` gives 620 ps from clock to `dout` at slow with +-10 mV and a common mode of 0.50 or 0.75 V (434 ps at tt), against the 0.5 ns that the plan asks for. The PRBS bench passes at slow because `selftest` registers `dout` a full nanosecond after the comparator's clock edge. This stays open in the pending list.

## Injector

**Narrow-width error.** Narrow unit sinks and cascodes made the injector's current depart from the reference by the kit's narrow-width effect. Every sink and cascode now uses 2 um fingers, and the error against the photodiode path is 0.06 dB at every corner (`injector`).

## Self-test logic in the benches

**Double clocking through the unknown band.** The first PRBS run counted 36 errors at tt. The logic clock entered Icarus through an `adc_bridge` with a band between 0.3 and 0.7 of the supply, so every edge gave Icarus two rising edges (0 to X and X to 1). Clock and control inputs now use a single threshold at half the supply. `dout` keeps the band, so a level the comparator never resolved still reaches the logic as X and counts as an error.

**Output delay of d_cosim.** ngspice's `d_cosim` puts 1 ns between an input event and the outputs unless its `delay` is set, so the injector stepped 1.3 ns after the logic clock instead of the 0.2 to 0.8 ns in the plan. The PRBS bench now sets 0.6 ns, the clock-to-Q of the kit's dfrtp_1 at ss, -40 C, 1.60 V with a light load.

**Samples before the first bit.** The PRBS figures of the worst one and worst zero first included the comparator edges before reset and enable, where the threshold is still settling. They now skip the five edges before the first PRBS bit.
