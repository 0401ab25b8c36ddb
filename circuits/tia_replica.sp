* kregfront TIA replica for the comparator threshold
.subckt tia_replica in out fb test vreg vss

* rail switch, on in test mode only
* The inverter uses the core's finger widths so that it is drawn with the same device routine.
xtestp testn test vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=6.16 ps=6.16
xtestn testn test vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 nf=2 ad=0.725 as=0.725 pd=3.66 ps=3.66
xheader rail testn vreg vreg sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=50 ad=290 as=290 pd=1015 ps=1015

* feedback
xrf fb in vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=9.6  ; the core's R_F, so both track
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* Stages 1 and 2 have three quarters of the core's fingers, for about three times the
* gate area of a quarter-scale replica and a threshold sigma near 4.5 mV.

* stage 1
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=24 ad=8.7 as=8.7 pd=43.95 ps=43.95
xp1 stage1 in rail well sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=24 ad=17.4 as=17.4 pd=73.95 ps=73.95
xn1load stage1 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.25 nf=9 ad=3.26 as=3.26 pd=16.48 ps=16.48
xp1load stage1 stage1 rail well sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=9 ad=6.52 as=6.52 pd=27.73 ps=27.73

* stage 2
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=18.75 l=0.25 nf=15 ad=5.44 as=5.44 pd=27.47 ps=27.47
xp2 stage2 stage1 rail well sky130_fd_pr__pfet_01v8 w=37.5 l=0.15 nf=15 ad=10.9 as=10.9 pd=46.22 ps=46.22
xn2load stage2 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=12 ad=4.35 as=4.35 pd=21.98 ps=21.98
xp2load stage2 stage2 rail well sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=12 ad=8.7 as=8.7 pd=36.97 ps=36.97

* stage 3
* Stage 3 carries R_F's current, half of the core's for the same code, so it is
* kept at half scale to run at the core's current density. At a quarter it was
* starved at ss and put the threshold 17 mV toward the idle level.
xn3 out stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=16 ad=5.8 as=5.8 pd=29.3 ps=29.3
xp3 out stage2 rail well sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=16 ad=11.6 as=11.6 pd=49.3 ps=49.3
xn3load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=12 ad=4.35 as=4.35 pd=21.98 ps=21.98
xp3load out out rail well sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=12 ad=8.7 as=8.7 pd=36.97 ps=36.97

* PMOS well bias, the core's divider on the switched rail
xrtop1 rail rtop1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrtop2 rtop1 rtop2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrtop3 rtop2 well vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot1 well rbot1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot2 rbot1 rbot2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot3 rbot2 rbot3 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot4 rbot3 rbot4 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot5 rbot4 rbot5 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot6 rbot5 rbot6 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot7 rbot6 rbot7 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot8 rbot7 rbot8 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot9 rbot8 rbot9 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot10 rbot9 rbot10 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xrbot11 rbot10 vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
xcwell rail well sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input dummy
* The core's input carries the photodiode (490 fF), 20 fF more wire estimate than rin
* and the quarter of the stage 1 gate that the replica lacks (about 30 fF), 540 fF in all.
* The drawn dummy's bottom plate and lead add about 26 fF of their own over the core's
* input wiring, so the MIM itself is 514 fF. Its bottom plate is in, which lets in reach
* the plate's contact bar beside R_F.
xcdummy vss in sky130_fd_pr__cap_mim_m3_1 w=15.85 l=15.85
.ends
