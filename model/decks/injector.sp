model: injector into the TIA input level, unit current, output resistance and capacitance
.include ${header}
.include ${netlist}

vdd vdd 0 dc ${vdd}
iiref 0 iref 5u
riref iref 0 20meg
ciref iref 0 2p
vin in 0 dc ${vin} ac 1
vrin rin 0 dc ${vin}
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb0 b0 0 dc 0
xinjector iref b3 b2 0 b0 0 0 0 0 in rin vdd vdd 0 injector

.control
set wr_singlescale
set wr_vecnames
op
let op_viref = v(iref)
echo "viref = $$&op_viref" > injector_op.txt
let op_ioff = i(vin)
echo "ioff = $$&op_ioff" >> injector_op.txt
ac dec 10 10meg 1g
wrdata injector_ac.txt i(vin)
alter vb0 dc = ${vdd}
op
let op_iunit = i(vin)
echo "iunit = $$&op_iunit" >> injector_op.txt
alter vb0 dc = 0
alter vb3 dc = ${vdd}
alter vb2 dc = ${vdd}
dc vin ${vin_low} ${vin_high} 5m
wrdata injector_code12.txt i(vin)
.endc
.end
