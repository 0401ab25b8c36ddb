* kregfront shunt-feedback TIA core
* R_F and C_F return to fb, which the channel top ties to out, so the loop bench can open
* the loop between two ports of the drawn cell.
.subckt tia_core in out fb vreg vss

* feedback
xrf fb in vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=9.6  ; 1.25 kOhm at tt and 27 C
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9  ; 160 fF

* Every NMOS is nfet_01v8_lvt at L = 0.25 um, where the threshold is low enough
* for the inverters to sit just above it at ss and 0 C on the 1.40 V rail. Fingers are 1.25 um (NMOS) and
* 2.5 um (PMOS), so tia_replica can take exactly three quarters of them.

* stage 1
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=32 ad=11.6 as=11.6 pd=58.6 ps=58.6  ; gate about 120 fF
xp1 stage1 in vreg well sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=32 ad=23.2 as=23.2 pd=98.6 ps=98.6  ; trip near 0.68 V at tt
* Stage 1 is diode-loaded as well. The bare inverter has a gain of 13 to 22
* here, which puts the loop gain above 20 and the loop out of margin.
xn1load stage1 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=12 ad=4.35 as=4.35 pd=22 ps=22  ; gain about 2.2
xp1load stage1 stage1 vreg well sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=12 ad=8.7 as=8.7 pd=37 ps=37

* stage 2
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.25 nf=20 ad=7.25 as=7.25 pd=36.6 ps=36.6
xp2 stage2 stage1 vreg well sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=20 ad=14.5 as=14.5 pd=61.6 ps=61.6
xn2load stage2 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=16 ad=5.8 as=5.8 pd=29.3 ps=29.3  ; gain about 1.1, loop gain 3 at ss
xp2load stage2 stage2 vreg well sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=16 ad=11.6 as=11.6 pd=49.3 ps=49.3

* stage 3
xn3 out stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=32 ad=11.6 as=11.6 pd=58.6 ps=58.6  ; drives tia_buffer and R_F
xp3 out stage2 vreg well sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=32 ad=23.2 as=23.2 pd=98.6 ps=98.6
xn3load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=24 ad=8.7 as=8.7 pd=43.9 ps=43.9  ; gain about 1, margin at ss
xp3load out out vreg well sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=24 ad=17.4 as=17.4 pd=73.9 ps=73.9

* PMOS well bias
* The wells sit 0.3 V below vreg, which lowers the pfet_01v8 threshold by
* about 80 mV on the slow, cold rail. The MIM ties them to vreg above about 17 MHz.
* The divider is drawn as 14 equal segments, three above the well node and eleven below,
* and each segment carries its own contact resistance, so every one is listed.
xrtop1 vreg rtop1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.33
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
xcwell vreg well sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
