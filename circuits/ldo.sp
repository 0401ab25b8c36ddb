* FVF low-dropout regulator, vreg = 2 x vset
.subckt ldo vdd vset vreg vss
xcore vdd vset vreg vss vctl x vg ldo_core
xfollower x vctl vreg ldo_follower
xpass vreg vg vdd ldo_pass
.ends

* M10 and the pass device stand apart so that the loop bench can open their gates
.subckt ldo_follower x vctl vreg
xm10 x vctl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for low vdsat
.ends

.subckt ldo_pass vreg vg vdd
xmp vreg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; L 0.5 to limit leakage at ff 70 C
.ends

.subckt ldo_core vdd vset vreg vss vctl x vg

* constant-gm bias
xb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit mirror
xb2 pb nb nrs vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 4x for constant gm
xb3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pbias diode
xrs nrs vss vss sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kOhm

* start-up leg
xs1 hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up
xs2 hold nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; releases hold once nb is up
xs3 pb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kicks pb

* soft start: pass gate off and vctl low until the bias is up
xh vctl hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vctl reset
xi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgo vg holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pass gate to vdd

* feedback divider
xrd1 vreg vfb vss sky130_fd_pr__res_high_po w=0.5 l=100 ; matched 2:1
xrd2 vfb vss vss sky130_fd_pr__res_high_po w=0.5 l=100

* error amplifier
xe1 eam vset etail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; moderate inversion, sets slew against C_M
xe2 vctl vfb etail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3 eam eam vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe4 vctl eam vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe5 etail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit tail
xcm vctl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=5 ; 16 pF, slow loop 10x below fast

* flipped voltage follower
xi5 x nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 4x unit

* super-source follower
xm9 vg pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 16x unit
xm7 y x vg vg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; sets VSG for the X window
xm6 y nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 8x unit, current of M7
xm8 vg y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks the gate current

* light-load clamp
xc1 vreg x nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; on only near two VGS
xc2 nc nc vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Rz-CF zero and output capacitor
* C_X goes to vdd, not vss, so that X and the pass gate follow supply ripple.
xrz vreg nz vss sky130_fd_pr__res_high_po w=1 l=14.2 ; about 5 kOhm, above 1/gm10
xcf nz x sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=8 ; 25.6 pF
xcx x vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=32 ; 102 pF to vdd
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20 ; 36 pF
.ends
