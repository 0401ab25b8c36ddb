* kregfront TIA output buffer
.subckt tia_buffer in out vreg vss

* inverter with diode load
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.25 nf=44 ad=15.9 as=15.9 pd=80.5 ps=80.5  ; gain about 1.8
xp1 out in vreg well sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=44 ad=31.9 as=31.9 pd=136 ps=136
xn1load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.25 nf=20 ad=7.25 as=7.25 pd=36.6 ps=36.6
xp1load out out vreg well sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=20 ad=14.5 as=14.5 pd=61.6 ps=61.6

* PMOS well bias
* 28 equal segments as drawn, six above the well node and 22 below, each with its own
* contact resistance.
xrtop1 vreg rtop1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrtop2 rtop1 rtop2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrtop3 rtop2 rtop3 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrtop4 rtop3 rtop4 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrtop5 rtop4 rtop5 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrtop6 rtop5 well vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot1 well rbot1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot2 rbot1 rbot2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot3 rbot2 rbot3 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot4 rbot3 rbot4 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot5 rbot4 rbot5 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot6 rbot5 rbot6 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot7 rbot6 rbot7 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot8 rbot7 rbot8 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot9 rbot8 rbot9 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot10 rbot9 rbot10 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot11 rbot10 rbot11 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot12 rbot11 rbot12 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot13 rbot12 rbot13 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot14 rbot13 rbot14 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot15 rbot14 rbot15 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot16 rbot15 rbot16 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot17 rbot16 rbot17 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot18 rbot17 rbot18 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot19 rbot18 rbot19 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot20 rbot19 rbot20 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot21 rbot20 rbot21 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xrbot22 rbot21 vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
xcwell vreg well sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
.ends
