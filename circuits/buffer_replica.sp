* kregfront buffer replica
.subckt buffer_replica in out test vreg vss

* rail switch, on in test mode only
xtestp testn test vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn testn test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xheader rail testn vreg vreg sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=29.0 as=29.0 pd=212 ps=212 ; drop of a few mV at fast, sized with the replicas

* a quarter of every tia_buffer device
* The 0.5 pF against comparator kickback is placed at the channel top.
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=13.75 l=0.25 nf=11 ad=3.99 as=3.99 pd=20.1 ps=20.1
xp1 out in rail well sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 nf=11 ad=7.97 as=7.97 pd=33.9 ps=33.9
xn1load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 nf=5 ad=1.81 as=1.81 pd=9.15 ps=9.15
xp1load out out rail well sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=3.62 as=3.62 pd=15.4 ps=15.4

* PMOS well bias
xrtop rail well vss sky130_fd_pr__res_high_po w=1.41 l=518.9
xrbot well vss vss sky130_fd_pr__res_high_po w=1.41 l=1917.6
xcwell well rail sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends
