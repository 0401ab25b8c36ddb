kregfront TIA loop gain, main and replica, by double injection at the feedback network

vdd vdd 0 {vdd}
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p
iiref 0 iref 5u
riref iref 0 20meg
ciref iref 0 2p
vhigh high 0 {vdd}

xldo vdd vset vreg 0 ldo
xinjector iref 0 0 0 0 high high 0 0 in rin high vdd 0 injector

* closed-loop references on their own regulator, to compare operating points
xreference_ldo vdd vset reference_reg 0 ldo
xreference_tia reference_in reference_out reference_out reference_reg 0 tia_core
xreference_replica reference_rin reference_rout reference_rout high reference_reg 0 tia_replica
creference_in reference_in 0 560f

* main loop, broken between out and fb
cpd in 0 490f
cw_in in 0 30f
xtia in amp_out feedback vreg 0 tia_core
vbreak feedback amp_out dc 0 ac 1
iinject 0 feedback dc 0 ac 0
xbuffer amp_out out vreg 0 tia_buffer
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica loop, broken the same way
cw_rin rin 0 10f
xreplica rin ramp_out rfeedback high vreg 0 tia_replica
vrbreak rfeedback ramp_out dc 0 ac 0
irinject 0 rfeedback dc 0 ac 0
xrbuffer ramp_out ref high vreg 0 buffer_replica
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.control
save reference_out reference_rout v(amp_out) v(feedback) i(vbreak) v(ramp_out) v(rfeedback) i(vrbreak)
set wr_singlescale
set wr_vecnames

op
print v(reference_out) v(amp_out) v(reference_rout) v(ramp_out)

* main: voltage run, then current run
ac dec 40 1meg 20g
let va = v(amp_out)
let vb = v(feedback)
set voltage_run = $curplot
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1meg 20g
let ia = i(vbreak)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata tia_loop_main.txt va vb ia

* replica
alter @iinject[acmag] = 0
alter @vrbreak[acmag] = 1
ac dec 40 1meg 20g
let va = v(ramp_out)
let vb = v(rfeedback)
set voltage_run = $curplot
alter @vrbreak[acmag] = 0
alter @irinject[acmag] = 1
ac dec 40 1meg 20g
let ia = i(vrbreak)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata tia_loop_replica.txt va vb ia
.endc
.end
