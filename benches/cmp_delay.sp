* comparator clock-to-output delay and supply current

.param vcm=0.5 dv=0.01 tper=4n

* supplies
vdig vdig 0 {vdd}
vdut vdut 0 {vdd}

* clock through kit cells, rising at 1 ns + 4 ns k
vclk clkraw 0 pulse({vdd} 0 0.9n 50p 50p {tper/2-50p} {tper})
xck1 clkraw 0 0 vdig vdig clkm sky130_fd_sc_hd__inv_1
xck2 clkm 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* inputs alternate sign each cycle, 2 kOhm sources
vsgn sgn 0 pulse(-1 1 {1.5n+tper} 100p 100p {tper-100p} {2*tper})
bsrcp srcp 0 v = {vcm} + {dv/2}*v(sgn)
bsrcn srcn 0 v = {vcm} - {dv/2}*v(sgn)
rsp srcp inp 2k
rsn srcn inn 2k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xdut clk inp inn dout vdut vdut 0 comparator
cload dout 0 5f

.save v(clk) v(dout) v(inp) v(inn) i(vdut) v(xdut.outp) v(xdut.outn) v(xdut.ap) v(xdut.an) v(xdut.ptail)

.control
set wr_singlescale
set wr_vecnames
let vhalf = 0
let tcq = vector(4)
let icmp = 0
let run = 0
foreach cm 0.5 0.75
  alterparam vcm = $cm
  reset
  tran 2p 26n
  meas tran vtop max v(dout) from=4n to=26n
  let vhalf = vtop/2
  * edge at 13 ns decides -10 mV, edge at 17 ns decides +10 mV
  meas tran tp trig v(clk) val=$&vhalf rise=1 td=16.5n targ v(dout) val=$&vhalf rise=1 td=16.5n
  meas tran tn trig v(clk) val=$&vhalf rise=1 td=12.5n targ v(dout) val=$&vhalf fall=1 td=12.5n
  meas tran iavg avg i(vdut) from=10n to=26n
  let tcq[2*run] = tp
  let tcq[2*run+1] = tn
  let icmp = icmp - iavg/2
  if run = 0
    wrdata cmp_delay_cm050.txt v(clk) v(dout) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(xdut.ap) v(xdut.an) v(xdut.ptail)
  else
    wrdata cmp_delay_cm075.txt v(clk) v(dout) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(xdut.ap) v(xdut.an) v(xdut.ptail)
  end
  let run = run + 1
end
let tp050 = tcq[0]*1e12
let tn050 = tcq[1]*1e12
let tp075 = tcq[2]*1e12
let tn075 = tcq[3]*1e12
let tworst = vecmax(tcq)*1e12
let iua = icmp*1e6
echo "tcq_p10_cm050_ps = $&tp050"
echo "tcq_m10_cm050_ps = $&tn050"
echo "tcq_p10_cm075_ps = $&tp075"
echo "tcq_m10_cm075_ps = $&tn075"
echo "tcq_worst_ps = $&tworst"
echo "i_cmp_ua = $&iua"
.endc
.end
