* injector DC currents and step settling

.param vin=0.65

* supplies
vdig vdig 0 {vdd}
vdut vdut 0 {vdd}

* reference current, bench source model
iiref 0 iref dc 5u
rref iref 0 20meg
cref iref 0 2p

* logic levels through kit inverters
vb3 b3s 0 dc 0
vb2 b2s 0 dc 0
vb1 b1s 0 dc 0
vb0 b0s 0 dc 0
vc3 c3s 0 dc 0
vc2 c2s 0 dc 0
vc1 c1s 0 dc 0
vc0 c0s 0 dc 0
xgb3 b3s 0 0 vdig vdig b3n sky130_fd_sc_hd__inv_1
xgb2 b2s 0 0 vdig vdig b2n sky130_fd_sc_hd__inv_1
xgb1 b1s 0 0 vdig vdig b1n sky130_fd_sc_hd__inv_1
xgb0 b0s 0 0 vdig vdig b0n sky130_fd_sc_hd__inv_1
xgc3 c3s 0 0 vdig vdig c3n sky130_fd_sc_hd__inv_1
xgc2 c2s 0 0 vdig vdig c2n sky130_fd_sc_hd__inv_1
xgc1 c1s 0 0 vdig vdig c1n sky130_fd_sc_hd__inv_1
xgc0 c0s 0 0 vdig vdig c0n sky130_fd_sc_hd__inv_1
xhb3 b3n 0 0 vdig vdig bit3 sky130_fd_sc_hd__inv_1
xhb2 b2n 0 0 vdig vdig bit2 sky130_fd_sc_hd__inv_1
xhb1 b1n 0 0 vdig vdig bit1 sky130_fd_sc_hd__inv_1
xhb0 b0n 0 0 vdig vdig bit0 sky130_fd_sc_hd__inv_1
xhc3 c3n 0 0 vdig vdig code3 sky130_fd_sc_hd__inv_1
xhc2 c2n 0 0 vdig vdig code2 sky130_fd_sc_hd__inv_1
xhc1 c1n 0 0 vdig vdig code1 sky130_fd_sc_hd__inv_1
xhc0 c0n 0 0 vdig vdig code0 sky130_fd_sc_hd__inv_1

* TIA input nodes held by sources
vinn in 0 dc {vin} ac 1
vrin rin 0 dc {vin}

xdut iref bit3 bit2 bit1 bit0 code3 code2 code1 code0 in rin vdut vdut 0 injector

.save v(vdig) v(in) i(vinn) i(vrin) v(iref) v(xdut.vcas) v(xdut.im0u0) v(xdut.id0) v(bit3) i(vdut) v(xdut.dump) v(xdut.dump_gate)

.control
op
let vhigh = v(vdig)
set hi = "$&vhigh"

* dump level and input capacitance with every bit off
let offset = (v(xdut.dump) - v(in))*1e3
echo "dump_offset_code0_mv = $&offset"
print v(xdut.dump_gate)
ac lin 1 100meg 100meg
let cin = -imag(i(vinn))/(2*pi*100e6)*1e15
echo "c_in_off_ff = $&cin"

* currents for the listed codes at 0.65 V
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = $hi
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = $hi
op
let iin = -i(vinn)*1e6
echo "i_in_code1_ua = $&iin"

alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = $hi
alter vb0 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $hi
alter vc0 dc = 0
op
let iin = -i(vinn)*1e6
echo "i_in_code2_ua = $&iin"

alter vb3 dc = 0
alter vb2 dc = $hi
alter vb1 dc = 0
alter vb0 dc = 0
alter vc3 dc = 0
alter vc2 dc = $hi
alter vc1 dc = 0
alter vc0 dc = 0
op
let iin = -i(vinn)*1e6
echo "i_in_code4_ua = $&iin"

alter vb3 dc = $hi
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vc3 dc = $hi
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let iin = -i(vinn)*1e6
echo "i_in_code8_ua = $&iin"

alter vb3 dc = $hi
alter vb2 dc = $hi
alter vb1 dc = 0
alter vb0 dc = 0
alter vc3 dc = $hi
alter vc2 dc = $hi
alter vc1 dc = 0
alter vc0 dc = 0
op
let iin = -i(vinn)*1e6
echo "i_in_code12_ua = $&iin"
let irin = -i(vrin)*1e6
echo "i_rin_code12_ua = $&irin"
let err_rin = (irin/30 - 1)*100
echo "err12_rin_pct = $&err_rin"
let err = (iin/60 - 1)*100
echo "err12_pct = $&err"
print v(iref) v(xdut.vcas) v(xdut.im0u0) v(xdut.id0)

alter vb3 dc = $hi
alter vb2 dc = $hi
alter vb1 dc = $hi
alter vb0 dc = $hi
alter vc3 dc = $hi
alter vc2 dc = $hi
alter vc1 dc = $hi
alter vc0 dc = $hi
op
let iin = -i(vinn)*1e6
echo "i_in_code15_ua = $&iin"
let offset = (v(xdut.dump) - v(in))*1e3
echo "dump_offset_code15_mv = $&offset"

* code 12 at the ends of the input range
alter vc3 dc = 0
alter vc2 dc = 0
alter vb3 dc = $hi
alter vb2 dc = $hi
alter vb1 dc = 0
alter vb0 dc = 0
alter vinn dc = 0.6
op
let e060 = (-i(vinn)*1e6/60 - 1)*100
echo "err12_in060_pct = $&e060"
let offset = (v(xdut.dump) - v(in))*1e3
echo "dump_offset_in060_mv = $&offset"
alter vinn dc = 0.75
op
let e075 = (-i(vinn)*1e6/60 - 1)*100
echo "err12_in075_pct = $&e075"
let offset = (v(xdut.dump) - v(in))*1e3
echo "dump_offset_in075_mv = $&offset"

* bit 3 step into 0.65 V
alter vinn dc = 0.65
alter vb2 dc = 0
alter @vb3[pulse] = [ 0 $hi 2n 50p 50p 10n 20n ]
tran 5p 12n
let iout = -i(vinn)*1e6
meas tran ilow avg iout from=1n to=2n
meas tran ihigh avg iout from=10n to=11.5n
let i10 = ilow + 0.1*(ihigh - ilow)
let i90 = ilow + 0.9*(ihigh - ilow)
meas tran tstep trig iout val=$&i10 rise=1 td=2n targ iout val=$&i90 rise=1 td=2n
let tns = tstep*1e9
echo "tstep_ns = $&tns"
set wr_singlescale
set wr_vecnames
wrdata injector_step.txt iout v(bit3)

* dump loop against a 10 mV step of in, every bit off
alter @vb3[pulse] = [ 0 0 2n 50p 50p 10n 20n ]
alter vb2 dc = 0
alter @vinn[pulse] = [ 0.65 0.66 2n 50p 50p 20n 40n ]
tran 5p 12n
let follow = v(xdut.dump) - v(in)
meas tran dump_before avg follow from=1n to=2n
meas tran dump_peak max v(xdut.dump) from=2n to=12n
meas tran dump_end avg follow from=11n to=12n
let overshoot = (dump_peak - 0.66 - dump_end)/0.01*100
echo "dump_step_overshoot_pct = $&overshoot"
let outside = abs(follow - dump_end) - 0.001
meas tran dump_settle when outside=0 fall=last
let settle_ns = dump_settle*1e9 - 2
echo "dump_step_settle_ns = $&settle_ns"
.endc
.end
