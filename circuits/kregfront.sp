* kregfront receiver channel
.subckt kregfront vdd vss vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0 test
xloops vdd vss vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0 test tia_out tia_out replica_out replica_out kregfront_loops
.ends

* Both TIA loops come out as ports, so the loop bench can open them on the channel's own loads.
.subckt kregfront_loops vdd vss vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0 test tia_out tia_fb replica_out replica_fb

* regulator
xldo vdd vset vreg vss ldo

* test current
xinjector iref bit3 bit2 bit1 bit0 code3 code2 code1 code0 in rin test vdd vss injector

* signal path
xtia in tia_out tia_fb vreg vss tia_core
xbuffer tia_out out vreg vss tia_buffer

* threshold path
xreplica rin replica_out replica_fb test vreg vss tia_replica
xreplica_buffer replica_out ref test vreg vss buffer_replica
* 0.5 pF against kickback
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* decision
xcomparator clk_cmp ref out dout test vdd vss comparator

* wire estimates
cw_in in vss 23f
cw_rin rin vss 4f
cw_tia tia_out vss 5f
cw_replica replica_out vss 3f
cw_out out vss 10f
cw_ref ref vss 10f
cw_vreg vreg vss 20f
.ends
