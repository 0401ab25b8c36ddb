* demo cell for the finger merge
.subckt demo vss vdd in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=1 as=1 pd=6 ps=6
.ends
