kregfront PRBS-7 self-test, 250 Mb/s, code 12, whole channel
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout clk_cmp_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive vlogic fixture

* logic clock, and the comparator clock 3.0 ns behind it
vclk clk_drive 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vclk_cmp clk_cmp_drive 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
xclk_a clk_drive 0 0 vlogic vlogic clk_b sky130_fd_sc_hd__inv_1
xclk_b clk_b 0 0 vlogic vlogic clk sky130_fd_sc_hd__inv_4

* reset, then enable once the channel has settled
vreset reset_drive 0 pwl(0 0 12n 0 12.05n {vdd})
venable enable_drive 0 pwl(0 0 20n 0 20.05n {vdd})
xreset_a reset_drive 0 0 vlogic vlogic reset_b sky130_fd_sc_hd__inv_1
xreset_b reset_b 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__inv_1
xenable_a enable_drive 0 0 vlogic vlogic enable_b sky130_fd_sc_hd__inv_1
xenable_b enable_b 0 0 vlogic vlogic enable sky130_fd_sc_hd__inv_1

* code 12 unless a run sets another
.param code = 12
vcode3 code_in3 0 {vdd * floor(code / 8)}
vcode2 code_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code_in0 0 {vdd * (code - 2 * floor(code / 2))}

* self-test logic in Icarus
* A clock that crosses an unknown band gives Icarus two rising edges, 0 to x and x to 1,
* so clock and controls take one threshold. dout keeps the band, so a level the
* comparator never resolved reaches the logic as x and counts as an error.
aadc [clk rst_n enable code_in3 code_in2 code_in1 code_in0] [dclk drst den dcode3 dcode2 dcode1 dcode0] to_control
adout [dout] [ddout] to_logic
aselftest [dclk drst den dcode3 dcode2 dcode1 dcode0 ddout] [dbit3 dbit2 dbit1 dbit0 drcode3 drcode2 drcode1 drcode0 derr7 derr6 derr5 derr4 derr3 derr2 derr1 derr0 ddone] selftest
adac [dbit3 dbit2 dbit1 dbit0 drcode3 drcode2 drcode1 drcode0] [bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive] to_analog
areadout [derr7 derr6 derr5 derr4 derr3 derr2 derr1 derr0 ddone] [errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0 done] to_analog
.model to_control adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
* d_cosim puts 1 ns between a clock edge and the outputs unless told otherwise. We give it
* the clock-to-Q of the kit's slowest corner (dfrtp_1, ss, -40 C, 1.60 V, light load, about 0.6 ns).
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest.vvp"] delay=0.6n

* reltol 1e-3 and a 100 ps step where nothing switches halve the run; the sampled margins
* move by less than 0.02 mV against reltol 1e-4 and 20 ps (prbs at tt). KLU solves the
* extracted channel's matrix in about 0.7 of the time of ngspice's default solver, with
* the same margins.
.options reltol=1e-3 klu

.control
save v(vdd) v(clk_cmp) v(xbench.bit3) v(xbench.bit2) v(xbench.bit1) v(xbench.bit0) v(ref) v(out) v(dout) v(done) v(errors7) v(errors6) v(errors5) v(errors4) v(errors3) v(errors2) v(errors1) v(errors0)
tran 100p 560n
* any bit high is a sent one
let sent = v(xbench.bit3) + v(xbench.bit2) + v(xbench.bit1) + v(xbench.bit0)
let difference = v(ref) - v(out)
set wr_singlescale
set wr_vecnames
wrdata prbs.txt v(vdd) v(clk_cmp) sent difference v(out) v(dout) v(done) v(errors7) v(errors6) v(errors5) v(errors4) v(errors3) v(errors2) v(errors1) v(errors0)
.endc
.end
