* channel with its bench sources, loads and logic drivers
.subckt fixture vdd vlogic in out ref clk_cmp dout clk_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive test_drive
xchannel vdd 0 vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0 test kregfront
xdrive vdd vlogic vset iref in out clk_cmp bit3 bit2 bit1 bit0 code3 code2 code1 code0 test clk_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive test_drive fixture_drive
.ends

* the same with both TIA loops open at the channel's ports
.subckt fixture_loops vdd vlogic in out ref clk_cmp dout clk_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive test_drive tia_out tia_fb replica_out replica_fb
xchannel vdd 0 vset iref in out ref clk_cmp dout bit3 bit2 bit1 bit0 code3 code2 code1 code0 test tia_out tia_fb replica_out replica_fb kregfront_loops
xdrive vdd vlogic vset iref in out clk_cmp bit3 bit2 bit1 bit0 code3 code2 code1 code0 test clk_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive test_drive fixture_drive
.ends

.subckt fixture_drive vdd vlogic vset iref in out clk_cmp bit3 bit2 bit1 bit0 code3 code2 code1 code0 test clk_drive bit3_drive bit2_drive bit1_drive bit0_drive code3_drive code2_drive code1_drive code0_drive test_drive

* set point 0.70 V through the bandgap's impedance
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p

* reference current 5 uA from 20 MOhm and 2 pF
iiref 0 iref 5u
riref iref 0 20meg
ciref iref 0 2p

* photodiode capacitance and post-amplifier input
cpd in 0 490f
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* kit inverter pairs give every logic input real edges
xclk_a clk_drive 0 0 vlogic vlogic clk_b sky130_fd_sc_hd__inv_1
xclk_b clk_b 0 0 vlogic vlogic clk_cmp sky130_fd_sc_hd__inv_4
xbit3_a bit3_drive 0 0 vlogic vlogic bit3_b sky130_fd_sc_hd__inv_1
xbit3_b bit3_b 0 0 vlogic vlogic bit3 sky130_fd_sc_hd__inv_2
xbit2_a bit2_drive 0 0 vlogic vlogic bit2_b sky130_fd_sc_hd__inv_1
xbit2_b bit2_b 0 0 vlogic vlogic bit2 sky130_fd_sc_hd__inv_2
xbit1_a bit1_drive 0 0 vlogic vlogic bit1_b sky130_fd_sc_hd__inv_1
xbit1_b bit1_b 0 0 vlogic vlogic bit1 sky130_fd_sc_hd__inv_2
xbit0_a bit0_drive 0 0 vlogic vlogic bit0_b sky130_fd_sc_hd__inv_1
xbit0_b bit0_b 0 0 vlogic vlogic bit0 sky130_fd_sc_hd__inv_2
xcode3_a code3_drive 0 0 vlogic vlogic code3_b sky130_fd_sc_hd__inv_1
xcode3_b code3_b 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_1
xcode2_a code2_drive 0 0 vlogic vlogic code2_b sky130_fd_sc_hd__inv_1
xcode2_b code2_b 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_1
xcode1_a code1_drive 0 0 vlogic vlogic code1_b sky130_fd_sc_hd__inv_1
xcode1_b code1_b 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_1
xcode0_a code0_drive 0 0 vlogic vlogic code0_b sky130_fd_sc_hd__inv_1
xcode0_b code0_b 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_1
xtest_a test_drive 0 0 vlogic vlogic test_b sky130_fd_sc_hd__inv_1
xtest_b test_b 0 0 vlogic vlogic test sky130_fd_sc_hd__inv_1
.ends
