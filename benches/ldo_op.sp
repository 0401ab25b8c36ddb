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

* light load
alterparam iload=0.1m
reset
op
let vg_light = v(xdut.vg)
let x_light = v(xdut.x)
let vctl_light = v(xdut.vctl)
let vreg_light = v(vreg)
let i5_margin_light_mv = 1000*(v(xdut.x) - @m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat])
let m10_margin_light_mv = 1000*(v(vreg) - v(xdut.x) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let iq_light_ua = 1e6*(-i(vsup)) - 100
let iclamp_light_ua = 1e6*@m.xdut.xcore.xc1.msky130_fd_pr__nfet_01v8[id]
echo "vg_light = $&vg_light"
echo "x_light = $&x_light"
echo "vctl_light = $&vctl_light"
echo "vreg_light = $&vreg_light"
echo "i5_margin_light_mv = $&i5_margin_light_mv"
echo "m10_margin_light_mv = $&m10_margin_light_mv"
echo "iq_light_ua = $&iq_light_ua"
echo "iclamp_light_ua = $&iclamp_light_ua"

* heavy load
alterparam iload=5m
reset
op
let vg_heavy = v(xdut.vg)
let x_heavy = v(xdut.x)
let vctl_heavy = v(xdut.vctl)
let vreg_heavy = v(vreg)
let i5_margin_heavy_mv = 1000*(v(xdut.x) - @m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat])
let m10_margin_heavy_mv = 1000*(v(vreg) - v(xdut.x) - abs(@m.xdut.xfollower.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let gm_ea = @m.xdut.xcore.xe2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_ea = @m.xdut.xcore.xe2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xe4.msky130_fd_pr__pfet_01v8[gds]
let ea_gain_db = 20*log10(gm_ea/gds_ea)
echo "vg_heavy = $&vg_heavy"
echo "x_heavy = $&x_heavy"
echo "vctl_heavy = $&vctl_heavy"
echo "vreg_heavy = $&vreg_heavy"
echo "i5_margin_heavy_mv = $&i5_margin_heavy_mv"
echo "m10_margin_heavy_mv = $&m10_margin_heavy_mv"
echo "ea_gain_db = $&ea_gain_db"

* rejection at 100 kHz, heavy load
set heavy_run = $curplot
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
