kregfront entry into test mode: vreg and ref settling after test rises, code 12 on the copy
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vhigh high 0 {vdd}
vzero zero 0 0
vtest test_drive 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero test_drive fixture

.control
save v(xbench.test) v(xbench.xchannel.xloops.vreg) v(ref) v(out)
tran 1n 4u 0 2n
let test = v(xbench.test)
let vreg = v(xbench.xchannel.xloops.vreg)
set wr_singlescale
set wr_vecnames
wrdata test_entry.txt test vreg v(ref) v(out)
.endc
.end
