* nfet_01v8_lvt threshold against channel length

vsupply vdd 0 {vdd}

* diode-connected nfet_01v8_lvt at 100 nA x W/L
* The model's own vth is printed beside the constant-current value.
in015 vdd gn015 {0.1u*2/0.15}
xn015 gn015 gn015 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
in018 vdd gn018 {0.1u*2/0.18}
xn018 gn018 gn018 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
in025 vdd gn025 {0.1u*2/0.25}
xn025 gn025 gn025 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
in035 vdd gn035 {0.1u*2/0.35}
xn035 gn035 gn035 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
in050 vdd gn050 {0.1u*2/0.5}
xn050 gn050 gn050 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
in075 vdd gn075 {0.1u*2/0.75}
xn075 gn075 gn075 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
in100 vdd gn100 {0.1u*2/1.0}
xn100 gn100 gn100 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet_01v8, well at the source and 0.3 V below it
vrail rail 0 1.4
vwell well 0 1.1
ip015 gp015 0 {0.1u*2/0.15}
xp015 gp015 gp015 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
iw015 gw015 0 {0.1u*2/0.15}
xw015 gw015 gw015 rail well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ip035 gp035 0 {0.1u*2/0.35}
xp035 gp035 gp035 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
iw035 gw035 0 {0.1u*2/0.35}
xw035 gw035 gw035 rail well sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
if v(gn015) < 0.1
  echo "Error: operating point failed"
end
let vt = 1000*v(gn015)
echo "vth_n_l015_mv = $&vt"
let vtb = 1000*@m.xn015.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l015_mv = $&vtb"
let vt = 1000*v(gn018)
echo "vth_n_l018_mv = $&vt"
let vtb = 1000*@m.xn018.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l018_mv = $&vtb"
let vt = 1000*v(gn025)
echo "vth_n_l025_mv = $&vt"
let vtb = 1000*@m.xn025.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l025_mv = $&vtb"
let vt = 1000*v(gn035)
echo "vth_n_l035_mv = $&vt"
let vtb = 1000*@m.xn035.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l035_mv = $&vtb"
let vt = 1000*v(gn050)
echo "vth_n_l050_mv = $&vt"
let vtb = 1000*@m.xn050.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l050_mv = $&vtb"
let vt = 1000*v(gn075)
echo "vth_n_l075_mv = $&vt"
let vtb = 1000*@m.xn075.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l075_mv = $&vtb"
let vt = 1000*v(gn100)
echo "vth_n_l100_mv = $&vt"
let vtb = 1000*@m.xn100.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vthmodel_n_l100_mv = $&vtb"
let vt = 1000*(1.4-v(gp015))
echo "vth_p_l015_mv = $&vt"
let vt = 1000*(1.4-v(gw015))
echo "vth_p_well03_l015_mv = $&vt"
let vt = 1000*(1.4-v(gp035))
echo "vth_p_l035_mv = $&vt"
let vt = 1000*(1.4-v(gw035))
echo "vth_p_well03_l035_mv = $&vt"
.endc
.end
