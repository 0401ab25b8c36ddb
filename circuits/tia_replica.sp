* kregfront TIA replica for the comparator threshold
.subckt tia_replica in out fb test vreg vss

* rail switch, on in test mode only
xtestp testn test vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn testn test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xheader rail testn vreg vreg sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58.0 as=58.0 pd=423 ps=423 ; drop of a few mV at fast, sized with the replicas

* feedback
xrf fb in vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=9.6 ; the core's R_F, so both track
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* a quarter of every tia_core device

* stage 1
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=8 ad=2.9 as=2.9 pd=14.6 ps=14.6
xp1 stage1 in rail well sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=24.6 ps=24.6
xn1load stage1 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.25 nf=3 ad=1.09 as=1.09 pd=5.49 ps=5.49
xp1load stage1 stage1 rail well sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=3 ad=2.17 as=2.17 pd=9.24 ps=9.24

* stage 2
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.25 nf=5 ad=1.81 as=1.81 pd=9.15 ps=9.15
xp2 stage2 stage1 rail well sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=3.62 as=3.62 pd=15.4 ps=15.4
xn2load stage2 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=4 ad=1.45 as=1.45 pd=7.32 ps=7.32
xp2load stage2 stage2 rail well sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=12.3 ps=12.3

* stage 3
* Stage 3 carries R_F's current, half of the core's for the same code, so it is
* drawn at half scale to run at the core's current density. At a quarter it was
* starved at ss and put the threshold 17 mV toward the idle level.
xn3 out stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=16 ad=5.8 as=5.8 pd=29.3 ps=29.3
xp3 out stage2 rail well sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=16 ad=11.6 as=11.6 pd=49.3 ps=49.3
xn3load out out vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=12 ad=4.35 as=4.35 pd=22 ps=22
xp3load out out rail well sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=12 ad=8.7 as=8.7 pd=37 ps=37

* PMOS well bias
xrtop rail well vss sky130_fd_pr__res_high_po w=1.41 l=259.4
xrbot well vss vss sky130_fd_pr__res_high_po w=1.41 l=958.8
xcwell well rail sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input dummy
* 612 fF stands for the photodiode (490 fF), the wiring (30 fF) and the three
* quarters of the stage 1 gate that the replica lacks, so both inputs carry
* the same capacitance. The injector copy's switches sit outside the block.
xcdummy in vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
.ends
