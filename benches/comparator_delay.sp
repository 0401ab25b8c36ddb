* comparator clock-to-dout delay at 5 mV overdrive into the self-test's flip-flop

.param vcm=0.6 dv=0.005 tper=4n

* supplies
vdig vdig 0 {vdd}
vdut vdut 0 {vdd}

* comparator clock through the kit cells that drive it in the channel, rising at 1 ns + 4 ns k
vclk clkraw 0 pulse(0 {vdd} 0.9n 50p 50p {tper/2-50p} {tper})
xck1 clkraw 0 0 vdig vdig clkm sky130_fd_sc_hd__inv_1
xck2 clkm 0 0 vdig vdig clk sky130_fd_sc_hd__inv_4

* self-test clock 1 ns behind
vlog lograw 0 pulse({vdd} 0 1.9n 50p 50p {tper/2-50p} {tper})
xlg1 lograw 0 0 vdig vdig logm sky130_fd_sc_hd__inv_1
xlg2 logm 0 0 vdig vdig logclk sky130_fd_sc_hd__buf_2

* inputs alternate sign each cycle, 0.5 ns after the edge, 2 kOhm sources
vsgn sgn 0 pulse(-1 1 {1.5n+tper} 100p 100p {tper-100p} {2*tper})
bsrcp srcp 0 v = {vcm} + {dv/2}*v(sgn)
bsrcn srcn 0 v = {vcm} - {dv/2}*v(sgn)
rsp srcp inp 2k
rsn srcn inn 2k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xdut clk inp inn dout vdut vdut 0 comparator

* the self-test's flip-flop and about 20 um of wire
xff logclk dout 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1
cwire dout 0 3f

.save v(clk) v(dout) v(vdut)

.control
tran 2p 22n
meas tran vsupply avg v(vdut) from=4n to=22n
let vhalf = vsupply/2
* the edge at 13 ns decides -5 mV and the edge at 17 ns +5 mV
meas tran tp trig v(clk) val=$&vhalf rise=1 td=16.5n targ v(dout) val=$&vhalf rise=1 td=16.5n
meas tran tn trig v(clk) val=$&vhalf rise=1 td=12.5n targ v(dout) val=$&vhalf fall=1 td=12.5n
let rise_ps = tp*1e12
let fall_ps = tn*1e12
let worst_ps = rise_ps
if fall_ps > rise_ps
  let worst_ps = fall_ps
end
echo "tcq_rise_ps = $&rise_ps"
echo "tcq_fall_ps = $&fall_ps"
echo "tcq_worst_ps = $&worst_ps"
.endc
.end
