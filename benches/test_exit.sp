kregfront exit from test mode: vreg and out settling after test falls, code 12 on the copy
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vhigh high 0 {vdd}
vzero zero 0 0
vtest test_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero test_drive fixture

.control
set num_threads=1
save v(xbench.test) v(xbench.xchannel.xloops.vreg) v(out)
tran 1n 5u 0 2n
let test = v(xbench.test)
let vreg = v(xbench.xchannel.xloops.vreg)
set wr_singlescale
set wr_vecnames
wrdata test_exit.txt test vreg v(out)
.endc
.end
