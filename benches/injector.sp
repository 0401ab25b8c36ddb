kregfront transimpedance through the injector against the photodiode path
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout zero bits_drive bits_drive zero zero high high zero zero high fixture

* photodiode current out of in, and code 12 on bits 3 and 2
ipd in 0 dc 0
vbits bits_drive 0 0
vhigh high 0 {vdd}
vzero zero 0 0

.control
save v(out)
set wr_singlescale
set wr_vecnames
dc ipd 0 60u 60u
wrdata injector_pd.txt v(out)
* 1.62 V is a logic one at every corner's supply
dc vbits 0 1.62 1.62
wrdata injector_code.txt v(out)
.endc
.end
