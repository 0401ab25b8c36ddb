kregfront transimpedance and bandwidth, photodiode path
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero zero fixture
ipd in 0 dc 0 ac 1
vhigh high 0 {vdd}
vzero zero 0 0

.control
save v(out)
ac dec 40 100k 10g
let zt = v(out)
set wr_singlescale
set wr_vecnames
wrdata ac_zt.txt zt
.endc
.end
