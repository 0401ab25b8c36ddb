* FVF low-dropout regulator, vreg = 2 x vset
.subckt ldo vdd vset vreg vss
xcore vdd vset vreg vss vctl f vg ldo_core
xfollower f vctl vreg ldo_follower
xpass vreg vg vdd ldo_pass
.ends

* M10 and the pass device stand apart so that the loop bench can open their gates
.subckt ldo_follower f vctl vreg
xm10 f vctl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 48 uA, sets vreg = vctl + VSG10
.ends

.subckt ldo_pass vreg vg vdd
xmp vreg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; L 0.5 to limit leakage at ff 70 C
.ends

.subckt ldo_core vdd vset vreg vss vctl f vg

* constant-gm bias
xb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit mirror, about 6 uA
xb2 pb nb nrs vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 4x for constant gm
xb3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pbias diode
xrs nrs vss vss sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kOhm

* start-up leg
xs1 hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
xs2 hold nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; releases hold once nb is up
xs3 pb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kicks pb

* soft start: pass gate off and vctl low until the bias is up
xh vctl hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vctl reset
xi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgo vg holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pass gate to vdd
* X to vdd and the droop drive off, or the follower's M8 and MA overpower xgo
xgx x holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd d hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback divider, also the minimum load
xrd1 vreg vfb vss sky130_fd_pr__res_high_po w=1.41 l=15 ; 3.5 kOhm, 0.2 mA keeps the pass gm up at light load
xrd2 vfb vss vss sky130_fd_pr__res_high_po w=1.41 l=15

* error amplifier
xe1 eam vset etail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; moderate inversion, sets slew against C_M
xe2 vctl vfb etail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3 eam eam vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe4 vctl eam vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe5 etail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail
xcm vctl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=5 ; 16 pF, slow loop 10x below fast

* mirrored FVF
* M10 drains into MN1, and MP2 returns an eighth of its current to X. X then has
* the whole supply as its window and M10 sits far from its own edge at every corner.
xn1 f f vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 p f vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 m=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; VSG under 0.8 V at ss 0 C
xp2 x p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:8 keeps gm_eff near 40 uS, long for DC gain
xi5 x nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit

* load-step drive of X
* Two current comparators watch a copy of I10. When a droop cuts I10 below 2/3 of its
* rest value, the excess of MP3 flows into MND and MA pulls X down with 8x that excess.
* When a rise lifts I10 above 1.5x its rest value, MPD takes the excess and MB and MC
* pull X and VG up. Both stay off at rest, so the small-signal loop does not see them.
xn3 d f vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; I10, against 2/3 of it in MP3
xp3 d pb vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnd d d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small, so d rises within a few ns
xma x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 e f vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; I10/4, against 1.5x that in MP4
xp4 e pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpd e e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb x e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc vg e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts VG past M9, which is near triode at ff and light load

* super-source follower
xm9 vg pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 ; 16x unit
xm7 y x vg vg sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.6 ps=480.6 ; own well on VG, near weak inversion
xm6 y nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 4x unit, current of M7
xm8 vg y vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt keeps y low enough for M7 at ss
* y to vss through 50 kOhm so that M8 stays off while the bias is still coming up
xry y vss vss sky130_fd_pr__res_high_po w=0.35 l=52

* Rz-CF zero and output capacitor
* CF and C_X pass 0.45 of a vreg step to X. More lifts the 8 mA crossing into the
* follower's own resonance near 80 MHz.
xrz vreg nz vss sky130_fd_pr__res_high_po w=2.85 l=1.8 ; about 200 Ohm, above 1/gm of the pass device
xcf nz x sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 ; 4 pF
xcx x vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=6 ; 5 pF to vdd, so X follows supply ripple
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100 ; 180 pF

* follower damping
* The follower's own loop (M7, y, M8, the pass gate) rings near 70 to 80 MHz, because y is
* a high-impedance node and the pass gate a large capacitor, and the ring left the fast
* loop 5 to 7 dB of gain margin at 5 and 8 mA. Above about 1 MHz this branch holds y
* near 4 kOhm, so the follower's loop has one pole where it crosses.
xrd y yd vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=11 ; about 4 kOhm
xcd yd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF

* wire estimates
* vg runs along both sides of the 4000 um pass array, x and y are short local nets.
cw_vg vg vss 60f
cw_x x vss 15f
cw_y y vss 10f
.ends
