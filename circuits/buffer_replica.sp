* kregfront buffer replica
.subckt buffer_replica in out test vreg vss

* rail switch, on in test mode only
xtestp testn test vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=6.16 ps=6.16
xtestn testn test vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 nf=2 ad=0.725 as=0.725 pd=3.66 ps=3.66
xheader rail testn vreg vreg sky130_fd_pr__pfet_01v8 w=900 l=0.15 nf=50 ad=261 as=261 pd=915 ps=915

* three quarters of the tia_buffer fingers, with a lighter load
* The chain is compressive at half the code current, so with the buffer's own 33/15
* ratio ref fell short of the eye's centre by about 5 mV at tt and slow. Two load fingers
* fewer raise the gain by about 12% and centre it within 1.5 mV.
* The 0.5 pF against comparator kickback is placed at the channel top.
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=41.25 l=0.25 nf=33 ad=12 as=12 pd=60.43 ps=60.43
xp1 out in rail well sky130_fd_pr__pfet_01v8 w=82.5 l=0.15 nf=33 ad=23.9 as=23.9 pd=101.7 ps=101.7
xn1load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=16.25 l=0.25 nf=13 ad=4.71 as=4.71 pd=23.81 ps=23.81
xp1load out out rail well sky130_fd_pr__pfet_01v8 w=32.5 l=0.15 nf=13 ad=9.42 as=9.42 pd=40.06 ps=40.06

* PMOS well bias, the buffer's divider on the switched rail
xrtop1 rail rtop1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=20.24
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
xcwell rail well sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
.ends
