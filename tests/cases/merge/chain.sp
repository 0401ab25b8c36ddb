* two inverters and two alike cascoded sinks
.subckt chain in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.6 as=0.6 pd=5.2 ps=5.2  ; first stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.2 as=1.2 pd=9.2 ps=9.2
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6
xs1 unit1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6
xc1 out vdd unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xs2 unit2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6
xc2 out vdd unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xr mid tail vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=10
.ends
