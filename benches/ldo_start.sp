kregfront LDO start-up, 1 us supply ramp from 0 V, vset present from t = 0
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vlogic 0 pwl(0 0 1u {vdd})
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero vlogic vlogic zero zero zero fixture
vzero zero 0 0

.control
save v(xbench.xchannel.xloops.vreg) v(xbench.xdrive.vset_source) v(xbench.xchannel.xloops.xldo.vctl)
tran 10n 15u 0 10n uic
let vreg = v(xbench.xchannel.xloops.vreg)
let vset_source = v(xbench.xdrive.vset_source)
set wr_singlescale
set wr_vecnames
wrdata ldo_start.txt vreg vset_source v(xbench.xchannel.xloops.xldo.vctl)
.endc
.end
