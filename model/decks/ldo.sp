model: regulator with the channel's load current, rejection, output impedance and noise
.include ${header}
.include ${netlist}

vdd vdd 0 dc ${vdd} ac 1
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p
xldo vdd vset vreg 0 ldo
cw_vreg vreg 0 20f
iload vreg 0 dc ${iload}
itest 0 vreg dc 0 ac 0

.control
op
let op_vreg = v(vreg)
echo "vreg = $$&op_vreg" > ldo_op.txt
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
wrdata ldo_supply.txt v(vreg)
alter @vdd[acmag] = 0
alter @itest[acmag] = 1
ac dec 20 10k 10g
wrdata ldo_impedance.txt v(vreg)
alter @vdd[acmag] = 1
noise v(vreg) vdd dec 20 100k 10g
setplot previous
wrdata ldo_noise.txt onoise_spectrum
.endc
.end
