kregfront switching glitch of the injector against a photodiode step, code 12
.include ../circuits/kregfront.sp
.include fixture.sp

.param bit_high=1 photodiode_peak=0

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout zero bits_drive bits_drive zero zero high high zero zero high fixture

* comparator idle, so no kickback lands on out
vhigh high 0 {vdd}
vzero zero 0 0

* one bit on bits 3 and 2 every 20 ns, long enough for out to settle
vbits bits_drive 0 pulse(0 {bit_high*vdd} 10n 50p 50p 9.95n 20n)

* the same step from the photodiode, with its logic level for the measurement
ipd in 0 pulse(0 {photodiode_peak} 10n 50p 50p 9.95n 20n)
vsent sent 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

.control
save v(vdd) v(xbench.bit3) v(sent) v(out)
set wr_singlescale
set wr_vecnames
tran 10p 45n
wrdata glitch_injector.txt v(vdd) v(xbench.bit3) v(out)
alterparam bit_high = 0
alterparam photodiode_peak = 60u
reset
tran 10p 45n
wrdata glitch_photodiode.txt v(vdd) v(sent) v(out)
.endc
.end
