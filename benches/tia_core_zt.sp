kregfront TIA core transimpedance into the buffer, photodiode path, injector off
.include ../circuits/ldo.sp
.include ../circuits/injector.sp
.include ../circuits/tia_buffer.sp

vdd vdd 0 {vdd}
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p
iiref 0 iref 5u
riref iref 0 20meg
ciref iref 0 2p

xldo vdd vset vreg 0 ldo
* every bit and code low, so the injector only loads in with its off switches
xinjector iref 0 0 0 0 0 0 0 0 in vdd 0 vdd 0 injector

* photodiode and the wiring up to the core
cpd in 0 490f
cw_in in 0 30f
ipd in 0 dc 0 ac 1

xtia in tia_out tia_out vreg 0 tia_core
cw_tia tia_out 0 5f
xbuffer tia_out out vreg 0 tia_buffer
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
save v(tia_out)
ac dec 40 100k 10g
let zt = v(tia_out)
set wr_singlescale
set wr_vecnames
wrdata ac_zt.txt zt
.endc
.end
