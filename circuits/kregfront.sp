* kregfront receiver channel
.subckt kregfront vdd vss vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0

* regulator
xldo vdd vset vreg vss ldo

* test current
xinjector iref bit3 bit2 bit1 bit0 code3 code2 code1 code0 in rin vdd vss injector

* signal path
xtia in tia_out tia_out vreg vss tia_core
xbuffer tia_out out vreg vss tia_buffer

* threshold path
xreplica rin replica_out replica_out vreg vss tia_replica
xreplica_buffer replica_out ref vreg vss buffer_replica
* 0.5 pF against kickback
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* Band limit on out, about 0.8 pF. It lowers the buffer's pole at the fast corner, where
* the noise bandwidth is widest, and costs 13 MHz of bandwidth at fast_highrc.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* decision
xcomparator clk_cmp ref out dout vdd vss comparator

* wire estimates
cw_in in vss 30f
cw_rin rin vss 10f
cw_tia tia_out vss 5f
cw_replica replica_out vss 3f
cw_out out vss 10f
cw_ref ref vss 10f
cw_vreg vreg vss 20f
.ends
