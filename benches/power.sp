kregfront supply power, injector off, comparator clocked at 250 MHz
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout clk_cmp_drive zero zero zero zero zero zero zero zero zero fixture
vclk_cmp clk_cmp_drive 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
vzero zero 0 0

* With the comparator's clock gated the channel is quiet, and at ss the trapezoidal rule
* stops at 132 ns with too small a timestep. Gear integration runs through, and at
* tt and fast it gives the trapezoidal run's power within 0.02%.
.options method=gear

.control
save v(vdd) i(vdd)
* 100 ps steps give the power of 20 ps steps within 0.01% at every corner
tran 100p 200n
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd) i(vdd)
.endc
.end
