kregfront LDO load steps, 0.1 to 5 mA and back with 100 ns and then 1 ns edges

vdd vdd 0 {vdd}

* set point behind its source impedance
vref vsrc 0 0.7
xrset vsrc vset 0 sky130_fd_pr__res_high_po w=1 l=30
xcset vset 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd vset vreg 0 ldo

* load: NMOS sink mirrored from a programmed current
* The sink sits on vreg as a transistor, so it gives up current when vreg collapses, as the
* channel's inverters would. The ammeters read the program and what the sink really draws.
iprogram 0 program pwl(0 0.1m 2u 0.1m 2.1u 5m 12u 5m 12.1u 0.1m 22u 0.1m 22.001u 5m 32u 5m 32.001u 0.1m)
vprogram program gate 0
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload vreg sink 0
xsink sink gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vreg i(vprogram) i(vload)
tran 1n 42u 0 5n
let program = i(vprogram)
let load = i(vload)
set wr_singlescale
set wr_vecnames
wrdata ldo_step.txt vreg program load
.endc
.end
