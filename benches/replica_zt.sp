kregfront replica transimpedance into its buffer against the main chain, code-12 currents
.include ../circuits/ldo.sp
.include ../circuits/tia_core.sp
.include ../circuits/tia_buffer.sp

vdd vdd 0 {vdd}
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p
vtest test 0 {vdd}

* Both chains share the regulator, as in test mode.
xldo vdd vset vreg 0 ldo

* main chain, 60 uA at code 12
cpd in 0 490f
cw_in in 0 30f
isink in 0 dc 0
xtia in tia_out tia_out vreg 0 tia_core
cw_tia tia_out 0 5f
xbuffer tia_out out vreg 0 tia_buffer
cw_out out 0 10f
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica chain, the half-weight copy of 30 uA
cw_rin rin 0 10f
irsink rin 0 dc 0
xreplica rin replica_out replica_out test vreg 0 tia_replica
cw_replica replica_out 0 3f
xrbuffer replica_out ref test vreg 0 buffer_replica
cw_ref ref 0 10f
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.control
save out ref vreg i(vdd)
op
let out_idle = v(out)
let ref_idle = v(ref)
let level = 1000 * v(ref)
echo "ref_idle_mv = $&level"
alter isink dc = 60u
alter irsink dc = 30u
op
let step = 1000 * (op1.ref_idle - v(ref))
echo "ref_step_mv = $&step"
let zt_main = (op1.out_idle - v(out)) / 60u
let zt_replica = (op1.ref_idle - v(ref)) / 30u
let zt = 20 * log10(zt_replica)
echo "zt_replica_dbohm = $&zt"
let zt = 20 * log10(zt_main)
echo "zt_main_dbohm = $&zt"
let error = 100 * (zt_replica / zt_main - 1)
echo "zt_error_pct = $&error"
let current = -1000 * i(vdd)
echo "i_vdd_ma = $&current"
.endc
.end
