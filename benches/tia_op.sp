* kregfront TIA and buffer operating point

* one 1.40 V source per block, so each block's current is read apart
vtia vtia 0 1.40
vbuffer vbuffer 0 1.40
vreplica vreplica 0 1.40
vrbuffer vrbuffer 0 1.40
vtest vtest 0 {vdd}

* main path
cpd in 0 490f
cinjector in 0 40f
isink in 0 dc 0 ac 1
xtia in tia tia vtia 0 tia_core
xbuffer tia out vbuffer 0 tia_buffer
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* replica path
crinjector rin 0 40f
irsink rin 0 dc 0
xreplica rin rtia rtia vtest vreplica 0 tia_replica
xrbuffer rtia rout vtest vrbuffer 0 buffer_replica
xcrload rout 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
op
let level = v(tia)
if level < 0.3 or level > 1.1
  echo "Error: TIA operating point off its trip point"
end

* supply currents
let current = -1e6 * i(vtia)
echo "i_tia_core_ua = $&current"
let current = -1e6 * i(vbuffer)
echo "i_tia_buffer_ua = $&current"
let current = -1e6 * i(vreplica)
echo "i_tia_replica_ua = $&current"
let current = -1e6 * i(vrbuffer)
echo "i_buffer_replica_ua = $&current"

* stage currents
let current = 1e6 * @m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_1_ua = $&current"
let current = 1e6 * @m.xtia.xn1load.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_1load_ua = $&current"
let current = 1e6 * @m.xtia.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_2_ua = $&current"
let current = 1e6 * @m.xtia.xn2load.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_2load_ua = $&current"
let current = 1e6 * @m.xtia.xn3.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_3_ua = $&current"
let current = 1e6 * @m.xtia.xn3load.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_tia_3load_ua = $&current"
let current = 1e6 * @m.xbuffer.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_buffer_1_ua = $&current"
let current = 1e6 * @m.xbuffer.xn1load.msky130_fd_pr__nfet_01v8_lvt[id]
echo "i_buffer_1load_ua = $&current"

* overdrive and ft of every device
let vov = 1000 * (@m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n1_mv = $&vov"
echo "ft_tia_n1_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp1.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp1.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp1.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp1.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p1_mv = $&vov"
echo "ft_tia_p1_ghz = $&ft"
let vov = 1000 * (@m.xtia.xn1load.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn1load.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn1load.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn1load.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n1load_mv = $&vov"
echo "ft_tia_n1load_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp1load.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp1load.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp1load.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp1load.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p1load_mv = $&vov"
echo "ft_tia_p1load_ghz = $&ft"
let vov = 1000 * (@m.xtia.xn2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn2.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn2.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn2.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n2_mv = $&vov"
echo "ft_tia_n2_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp2.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp2.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp2.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp2.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p2_mv = $&vov"
echo "ft_tia_p2_ghz = $&ft"
let vov = 1000 * (@m.xtia.xn2load.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn2load.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn2load.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn2load.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n2load_mv = $&vov"
echo "ft_tia_n2load_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp2load.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp2load.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp2load.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp2load.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p2load_mv = $&vov"
echo "ft_tia_p2load_ghz = $&ft"
let vov = 1000 * (@m.xtia.xn3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn3.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn3.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn3.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n3_mv = $&vov"
echo "ft_tia_n3_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp3.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp3.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp3.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp3.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p3_mv = $&vov"
echo "ft_tia_p3_ghz = $&ft"
let vov = 1000 * (@m.xtia.xn3load.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtia.xn3load.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xtia.xn3load.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xtia.xn3load.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_tia_n3load_mv = $&vov"
echo "ft_tia_n3load_ghz = $&ft"
let vov = -1000 * (@m.xtia.xp3load.msky130_fd_pr__pfet_01v8[vgs] - @m.xtia.xp3load.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xtia.xp3load.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xtia.xp3load.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_tia_p3load_mv = $&vov"
echo "ft_tia_p3load_ghz = $&ft"
let vov = 1000 * (@m.xbuffer.xn1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xbuffer.xn1.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xbuffer.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xbuffer.xn1.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_buffer_n1_mv = $&vov"
echo "ft_buffer_n1_ghz = $&ft"
let vov = -1000 * (@m.xbuffer.xp1.msky130_fd_pr__pfet_01v8[vgs] - @m.xbuffer.xp1.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xbuffer.xp1.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xbuffer.xp1.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_buffer_p1_mv = $&vov"
echo "ft_buffer_p1_ghz = $&ft"
let vov = 1000 * (@m.xbuffer.xn1load.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xbuffer.xn1load.msky130_fd_pr__nfet_01v8_lvt[vth])
let ft = @m.xbuffer.xn1load.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * @m.xbuffer.xn1load.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
echo "vov_buffer_n1load_mv = $&vov"
echo "ft_buffer_n1load_ghz = $&ft"
let vov = -1000 * (@m.xbuffer.xp1load.msky130_fd_pr__pfet_01v8[vgs] - @m.xbuffer.xp1load.msky130_fd_pr__pfet_01v8[vth])
let ft = @m.xbuffer.xp1load.msky130_fd_pr__pfet_01v8[gm] / (2 * pi * @m.xbuffer.xp1load.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
echo "vov_buffer_p1load_mv = $&vov"
echo "ft_buffer_p1load_ghz = $&ft"

* well bias
let well = 1000 * (1.40 - v(xtia.well))
echo "well_below_vreg_mv = $&well"

* input stage gate
let cgate = 1e15 * (@m.xtia.xn1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xtia.xp1.msky130_fd_pr__pfet_01v8[cgg])
echo "c_gate_stage1_ff = $&cgate"

* R_F at this corner
let rf = @r.xtia.xrf.x0.rhead[resistance] + @r.xtia.xrf.x0.rbody[resistance]
echo "rf_ohm = $&rf"

* stage gains at 1 MHz
ac lin 1 1meg 1meg
let gain = mag(v(xtia.stage1) / v(in))
echo "gain_stage1 = $&gain"
let gain = mag(v(xtia.stage2) / v(xtia.stage1))
echo "gain_stage2 = $&gain"
let gain = mag(v(tia) / v(xtia.stage2))
echo "gain_stage3 = $&gain"
let gain = mag(v(out) / v(tia))
echo "gain_buffer = $&gain"

* R_F share of the input noise power, 1 to 200 MHz
noise v(out) isink dec 20 1meg 200meg 1
setplot noise2
let share = 100 * (inoise_total_r.xtia.xrf.x0.rbody^2 + inoise_total_r.xtia.xrf.x0.rhead^2) / inoise_total^2
echo "rf_noise_share_pct = $&share"
let in_avg = 1e12 * inoise_total / sqrt(200e6 - 1e6)
echo "in_avg_pa = $&in_avg"
setplot op1

* DC levels, idle and with a sent 1
let level = 1000 * v(tia)
echo "dc_tia_core_idle_mv = $&level"
let level = 1000 * v(out)
echo "dc_tia_buffer_idle_mv = $&level"
let level = 1000 * v(rtia)
echo "dc_tia_replica_idle_mv = $&level"
let level = 1000 * v(rout)
echo "dc_buffer_replica_idle_mv = $&level"
let idle = v(out)
let ridle = v(rout)
alter isink dc = 60u
alter irsink dc = 30u
op
let level = 1000 * v(tia)
echo "dc_tia_core_one_mv = $&level"
let level = 1000 * v(out)
echo "dc_tia_buffer_one_mv = $&level"
let level = 1000 * v(rtia)
echo "dc_tia_replica_half_mv = $&level"
let level = 1000 * v(rout)
echo "dc_buffer_replica_half_mv = $&level"
let swing = 1000 * (op1.idle - v(out))
echo "swing_60ua_mv = $&swing"
let offset = 1000 * (v(rout) - (op1.idle + v(out)) / 2)
echo "threshold_offset_mv = $&offset"
.endc
.end
