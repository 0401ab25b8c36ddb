* kregfront TIA output buffer
.subckt tia_buffer in out vreg vss

* inverter with diode load
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.25 nf=44 ad=15.9 as=15.9 pd=80.5 ps=80.5  ; gain about 1.8
xp1 out in vreg well sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=44 ad=31.9 as=31.9 pd=136 ps=136
xn1load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.25 nf=20 ad=7.25 as=7.25 pd=36.6 ps=36.6
xp1load out out vreg well sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=20 ad=14.5 as=14.5 pd=61.6 ps=61.6

* PMOS well bias
xrtop vreg well vss sky130_fd_pr__res_high_po w=1.41 l=129.7
xrbot well vss vss sky130_fd_pr__res_high_po w=1.41 l=479.4
xcwell well vreg sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
.ends
