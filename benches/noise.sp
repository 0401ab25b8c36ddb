kregfront input-referred noise current, injector off
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout zero zero zero zero zero high high zero zero zero fixture
ipd in 0 dc 0 ac 1
vhigh high 0 {vdd}
vzero zero 0 0

.control
noise v(out) ipd dec 40 500k 500meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
