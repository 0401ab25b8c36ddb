kregfront replica-threshold decisions, code 12, the worst runs of PRBS-7
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout clk_cmp_drive bits_drive bits_drive zero zero high high zero zero high fixture

* 250 Mb/s on bits 3 and 2, comparator clocked 3.0 ns behind each bit
* Seven ones, a lone zero, a one, six zeros, a lone one and two zeros: the longest runs of
* PRBS-7, each ended by a single bit of the other sign. The run starts settled on a one.
vbits bits_drive 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 37n {vdd} 37.05n 0 61n 0 61.05n {vdd} 65n {vdd} 65.05n 0)
vclk_cmp clk_cmp_drive 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
vhigh high 0 {vdd}
vzero zero 0 0

* reltol 1e-3 and a 100 ps step where nothing switches halve the run; the sampled margins
* move by less than 0.02 mV against reltol 1e-4 and 20 ps (prbs at tt)
.options reltol=1e-3

.control
save v(vdd) v(clk_cmp) v(xbench.bit3) v(ref) v(out) v(dout)
tran 100p 74n
let sent = v(xbench.bit3)
let difference = v(ref) - v(out)
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(vdd) v(clk_cmp) sent difference v(dout)
.endc
.end
