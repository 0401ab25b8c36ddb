model: TIA core in its own loop, its operating point, its transfer from vreg and the channel's load on vreg
.include ${header}
.include ${netlist}

vreg vreg 0 dc ${vreg} ac 1
vhigh high 0 ${vdd}

* main path with the photodiode's and the wire's capacitance
cpd in 0 490f
cw_in in 0 30f
xtia in tia_out tia_out vreg 0 tia_core
cw_tia tia_out 0 5f
xbuffer tia_out out vreg 0 tia_buffer
cw_out out 0 10f
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcomparator 0 ref out dout 0 high 0 comparator

* threshold path, for its share of the vreg current; code 12 on the half-weight copy
irin rin 0 30u
cw_rin rin 0 10f
xreplica rin replica_out replica_out 0 vreg 0 tia_replica
xreplica_buffer replica_out ref 0 vreg 0 buffer_replica
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.control
op
let op_vin = v(in)
echo "vin = $$&op_vin" > core_op.txt
let op_vtia = v(tia_out)
echo "vtia = $$&op_vtia" >> core_op.txt
let op_vout = v(out)
echo "vout = $$&op_vout" >> core_op.txt
let op_vref = v(ref)
echo "vref = $$&op_vref" >> core_op.txt
let op_iload = i(vreg)
echo "iload = $$&op_iload" >> core_op.txt
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
wrdata core_vreg.txt v(tia_out) i(vreg)
.endc
.end
