model: TIA core with its input and feedback node held: feedback network, open-loop stages, output impedance, noise
.include ${header}
.include ${netlist}

vreg vreg 0 dc ${vreg}
vhigh high 0 ${vdd}
vin in 0 dc ${vin} ac 0
vfb fb 0 dc ${vtia} ac 1
xtia in tia_out fb vreg 0 tia_core
iout 0 tia_out dc 0 ac 0
cw_tia tia_out 0 5f
xbuffer tia_out out vreg 0 tia_buffer
cw_out out 0 10f
xcpost out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vref ref 0 dc ${vref}
xcomparator 0 ref out dout 0 high 0 comparator

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10g
let feedback = i(vin)
wrdata feedback_ac.txt feedback
alter @vfb[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 100k 10g
wrdata open_ac.txt xtia.stage1 xtia.stage2 v(tia_out) i(vin)
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 100k 10g
wrdata output_ac.txt v(tia_out)
alter @iout[acmag] = 0
alter @vin[acmag] = 1
noise v(tia_out) vin dec 20 100k 10g
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
