kregfront in use: disturbance on out from the comparator clock, test low, injector off
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vzero zero 0 0
xbench vdd vlogic in out ref clk_cmp dout clk_cmp_drive zero zero zero zero zero zero zero zero zero fixture

* comparator clock from the chip at 250 MHz
* A run with hold = 1 keeps the clock low and shows the simulator's own floor. The
* figure is then cut into periods at the marks, which drive nothing.
.param hold = 0
vclk_cmp clk_cmp_drive 0 pulse(0 {vdd * (1 - hold)} 4n 50p 50p 1.95n 4n)
vmark mark 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
vheld held 0 {hold}

* The configuration's reltol of 1e-4 alone would allow tens of uV on out, against a limit
* of 100 uV. At tt the figure moves by 0.02 uV between 1e-4 and 1e-5, and with the clock
* held it reads below 0.001 uV.
.options reltol=1e-5 vntol=1e-7 klu

.control
set num_threads=1
save v(out) v(clk_cmp) v(mark) v(held)
* The figure is taken from 60 to 120 ns. Steps of 50 ps give the figure of 20 ps steps
* within 0.01 uV at every corner.
tran 50p 120n 60n 50p
set wr_singlescale
set wr_vecnames
wrdata in_use.txt v(clk_cmp) v(out) v(mark) v(held)
.endc
.end
