kregfront output buffer gain, driven by the TIA core and loaded by the post-amplifier input
.include ../circuits/ldo.sp
.include ../circuits/injector.sp
.include ../circuits/tia_core.sp

vdd vdd 0 {vdd}
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p
iiref 0 iref 5u
riref iref 0 20meg
ciref iref 0 2p

xldo vdd vset vreg 0 ldo
xinjector iref 0 0 0 0 0 0 0 0 in vdd 0 vdd 0 injector

cpd in 0 490f
cw_in in 0 30f
ipd in 0 dc 0 ac 1

xtia in tia_out tia_out vreg 0 tia_core
cw_tia tia_out 0 5f
xbuffer tia_out out vreg 0 tia_buffer
cw_out out 0 10f
* 100 fF post-amplifier input
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
save v(tia_out) v(out)
op
let level = v(out)
echo "out_v = $&level"

* gain at 1 MHz with its sign, and its magnitude at 200 MHz
ac lin 1 1meg 1meg
let gain_low = real(v(out) / v(tia_out))
echo "gain = $&gain_low"
ac lin 1 200meg 200meg
let gain_high = abs(v(out) / v(tia_out))
echo "gain200m = $&gain_high"
.endc
.end
