model: buffer driven at the TIA output level, loaded by the post-amplifier and the comparator
.include ${header}
.include ${netlist}

vreg vreg 0 dc ${vreg} ac 0
vhigh high 0 ${vdd}
vin in 0 dc ${vtia} ac 1
xbuffer in out vreg 0 tia_buffer
cw_out out 0 10f
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vref ref 0 dc ${vref}
xcomparator 0 ref out dout 0 high 0 comparator

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10g
wrdata buffer_ac.txt v(out)
noise v(out) vin dec 20 100k 10g
setplot previous
wrdata buffer_noise.txt inoise_spectrum
alter @vin[acmag] = 0
alter @vreg[acmag] = 1
ac dec 20 10k 10g
wrdata buffer_vreg.txt v(out)
.endc
.end
