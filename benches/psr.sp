kregfront rejection of vdd ripple at the TIA output
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 dc {vdd} ac 1
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero zero fixture
vhigh high 0 {vdd}
vzero zero 0 0

.control
save v(xbench.xchannel.tia_out)
ac dec 20 10k 100meg
let h = v(xbench.xchannel.tia_out)
set wr_singlescale
set wr_vecnames
wrdata psr.txt h
.endc
.end
