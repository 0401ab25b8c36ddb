kregfront TIA loop gain, main and replica, by double injection at the fb ports of the channel
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vhigh high 0 {vdd}
vzero zero 0 0

* Test mode with code 12 on the copy, as during the self-test; the comparator clock rests low.
* Both loops are opened between out and fb of their blocks, inside the channel and its fixture,
* so they carry the channel's wires, the comparator and the post-amplifier input.
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero high amp_out feedback ramp_out rfeedback fixture_loops
vbreak feedback amp_out dc 0 ac 1
iinject 0 feedback dc 0 ac 0
vrbreak rfeedback ramp_out dc 0 ac 0
irinject 0 rfeedback dc 0 ac 0

* the closed channel, to compare operating points
xreference vdd vlogic reference_in reference_out reference_ref reference_clk reference_dout zero zero zero zero zero high high zero zero high fixture

.control
save v(amp_out) v(feedback) i(vbreak) v(ramp_out) v(rfeedback) i(vrbreak) v(xreference.xchannel.tia_out) v(xreference.xchannel.replica_out)
set wr_singlescale
set wr_vecnames

op
print v(xreference.xchannel.tia_out) v(amp_out) v(xreference.xchannel.replica_out) v(ramp_out)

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
