ldo operating point, headroom and supply rejection

.param iload=5m

* supply with ripple stimulus
vsup vdd 0 dc {vdd} ac 1

* reference behind its source impedance
vref vsrc 0 0.7
xrset vsrc vset 0 sky130_fd_pr__res_high_po w=1 l=30
xcset vset 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vdd vset vreg 0 ldo

* load: ideal DC sink and user decoupling
iload vreg 0 {iload}
xcdec vreg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5

* error amplifier alone
* A second copy has vreg held at the closed loop's level, so its divider and vset stay quiet
* and vctl carries only what the amplifier itself passes from vdd. Its own supply keeps it
* out of the quiescent current.
vsup_held vdd_held 0 dc {vdd} ac 1
vhold held 0 1.4
xrset_held vsrc vset_held 0 sky130_fd_pr__res_high_po w=1 l=30
xcset_held vset_held 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xheld vdd_held vset_held held 0 ldo

.control
set wr_singlescale
set wr_vecnames
option numdgt=6

* headroom (|VDS| - |Vdsat|) of the fast loop's devices at each load; 6.3 mA is the channel at fast

alterparam iload=0.1m
reset
op
let vg_light = v(xdut.vg)
let x_light = v(xdut.xcore.x)
let vctl_light = v(xdut.vctl)
let vreg_light = v(vreg)
let i5_margin_light_mv = 1000*(abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat]))
let m10_margin_light_mv = 1000*(abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mn1_margin_light_mv = 1000*(abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mn2_margin_light_mv = 1000*(abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mp1_margin_light_mv = 1000*(abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mp2_margin_light_mv = 1000*(abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let iq_light_ua = 1e6*(-i(vsup)) - 100
echo "vg_light = $&vg_light"
echo "x_light = $&x_light"
echo "vctl_light = $&vctl_light"
echo "vreg_light = $&vreg_light"
echo "i5_margin_light_mv = $&i5_margin_light_mv"
echo "m10_margin_light_mv = $&m10_margin_light_mv"
echo "mn1_margin_light_mv = $&mn1_margin_light_mv"
echo "mn2_margin_light_mv = $&mn2_margin_light_mv"
echo "mp1_margin_light_mv = $&mp1_margin_light_mv"
echo "mp2_margin_light_mv = $&mp2_margin_light_mv"
echo "iq_light_ua = $&iq_light_ua"

alterparam iload=5m
reset
op
let vg_heavy = v(xdut.vg)
let x_heavy = v(xdut.xcore.x)
let vctl_heavy = v(xdut.vctl)
let vreg_heavy = v(vreg)
let i5_margin_heavy_mv = 1000*(abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat]))
let m10_margin_heavy_mv = 1000*(abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mn1_margin_heavy_mv = 1000*(abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mn2_margin_heavy_mv = 1000*(abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mp1_margin_heavy_mv = 1000*(abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mp2_margin_heavy_mv = 1000*(abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let gm_ea = @m.xdut.xcore.xe2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_ea = @m.xdut.xcore.xe2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xe4.msky130_fd_pr__pfet_01v8[gds]
let ea_gain_db = 20*log10(gm_ea/gds_ea)
echo "vg_heavy = $&vg_heavy"
echo "x_heavy = $&x_heavy"
echo "vctl_heavy = $&vctl_heavy"
echo "vreg_heavy = $&vreg_heavy"
echo "i5_margin_heavy_mv = $&i5_margin_heavy_mv"
echo "m10_margin_heavy_mv = $&m10_margin_heavy_mv"
echo "mn1_margin_heavy_mv = $&mn1_margin_heavy_mv"
echo "mn2_margin_heavy_mv = $&mn2_margin_heavy_mv"
echo "mp1_margin_heavy_mv = $&mp1_margin_heavy_mv"
echo "mp2_margin_heavy_mv = $&mp2_margin_heavy_mv"
echo "ea_gain_db = $&ea_gain_db"
set heavy_run = $curplot

alterparam iload=6.3m
reset
op
let vg_channel = v(xdut.vg)
let x_channel = v(xdut.xcore.x)
let vctl_channel = v(xdut.vctl)
let vreg_channel = v(vreg)
let i5_margin_channel_mv = 1000*(abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat]))
let m10_margin_channel_mv = 1000*(abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mn1_margin_channel_mv = 1000*(abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mn2_margin_channel_mv = 1000*(abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mp1_margin_channel_mv = 1000*(abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mp2_margin_channel_mv = 1000*(abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "vg_channel = $&vg_channel"
echo "x_channel = $&x_channel"
echo "vctl_channel = $&vctl_channel"
echo "vreg_channel = $&vreg_channel"
echo "i5_margin_channel_mv = $&i5_margin_channel_mv"
echo "m10_margin_channel_mv = $&m10_margin_channel_mv"
echo "mn1_margin_channel_mv = $&mn1_margin_channel_mv"
echo "mn2_margin_channel_mv = $&mn2_margin_channel_mv"
echo "mp1_margin_channel_mv = $&mp1_margin_channel_mv"
echo "mp2_margin_channel_mv = $&mp2_margin_channel_mv"

alterparam iload=8m
reset
op
let vg_8ma = v(xdut.vg)
let x_8ma = v(xdut.xcore.x)
let vctl_8ma = v(xdut.vctl)
let vreg_8ma = v(vreg)
let i5_margin_8ma_mv = 1000*(abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat]))
let m10_margin_8ma_mv = 1000*(abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mn1_margin_8ma_mv = 1000*(abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mn2_margin_8ma_mv = 1000*(abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mp1_margin_8ma_mv = 1000*(abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mp2_margin_8ma_mv = 1000*(abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "vg_8ma = $&vg_8ma"
echo "x_8ma = $&x_8ma"
echo "vctl_8ma = $&vctl_8ma"
echo "vreg_8ma = $&vreg_8ma"
echo "i5_margin_8ma_mv = $&i5_margin_8ma_mv"
echo "m10_margin_8ma_mv = $&m10_margin_8ma_mv"
echo "mn1_margin_8ma_mv = $&mn1_margin_8ma_mv"
echo "mn2_margin_8ma_mv = $&mn2_margin_8ma_mv"
echo "mp1_margin_8ma_mv = $&mp1_margin_8ma_mv"
echo "mp2_margin_8ma_mv = $&mp2_margin_8ma_mv"

* rejection at 100 kHz, heavy load
setplot $heavy_run
alterparam iload=5m
reset
alter @vhold[dc] = vreg_heavy
op
let ea_offset = v(xheld.vctl) - {$heavy_run}.vctl_heavy
if abs(ea_offset) > 1m
  echo "Error: the held copy's error amplifier sits away from the regulating one"
end
ac lin 1 100k 100k
let vctl_psr100k_db = -db(v(xdut.vctl))
let vreg_psr100k_db = -db(v(vreg))
let ea_psr100k_db = -db(v(xheld.vctl))
echo "vctl_psr100k_db = $&vctl_psr100k_db"
echo "vreg_psr100k_db = $&vreg_psr100k_db"
echo "ea_psr100k_db = $&ea_psr100k_db"
.endc

.end
