* comparator clock-to-output delay and supply current

.param vcm=0.5 dv=0.01 tper=4n
.param mode=0 big=0.05 small=0.01 lead=2.5n

* supplies
vdig vdig 0 {vdd}
vdut vdut 0 {vdd}

* clock through kit cells, rising at 1 ns + 4 ns k
vclk clkraw 0 pulse({vdd} 0 0.9n 50p 50p {tper/2-50p} {tper})
xck1 clkraw 0 0 vdig vdig clkm sky130_fd_sc_hd__inv_1
xck2 clkm 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* Delay (mode 0): both inputs alternate sign each cycle, 0.5 ns after the edge.
* Memory (mode 1): inp holds the reference and inn moves as out does in the channel, lead
* before each edge with about 0.5 ns of RC settling. Seven bits of +big, then -small, seven
* bits of -big, then +small, so the edges at 33 ns and 65 ns decide the small ones.
vsgn sgn 0 pulse(-1 1 {1.5n+tper} 100p 100p {tper-100p} {2*tper})
vpat pat 0 pwl(0 {big} {33n-lead} {big} {33.05n-lead} {-small} {37n-lead} {-small} {37.05n-lead} {-big}
+ {65n-lead} {-big} {65.05n-lead} {small})
bsrcp srcp 0 v = {mode} > 0.5 ? {vcm} : {vcm} + {dv/2}*v(sgn)
bsrcn srcn 0 v = {mode} > 0.5 ? {vcm} - v(pat) : {vcm} - {dv/2}*v(sgn)
rsp srcp inp 2k
rsn srcn inn 2k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
compose steps values 15 12 10 8 6 5 4 3 2.5 2 1.5 1 0.5
let worstneg = 20
let worstpos = 20
let okneg = 1
let okpos = 1
let k = 0
let memory = 0
let mv = 0
let volts = 0
let s8 = 0
let s16 = 0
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

* memory: smallest overdrive decided right, both signs, dout read 1 ns after each edge
alterparam mode = 1
alterparam vcm = 0.6
while k < length(steps)
  let mv = steps[k]
  let volts = mv*1e-3
  alterparam small = $&volts
  reset
  tran 2p 67n
  meas tran t8 when v(clk)=$&vhalf rise=1 td=32.5n
  meas tran t16 when v(clk)=$&vhalf rise=1 td=64.5n
  let s8 = t8 + 1n
  let s16 = t16 + 1n
  meas tran d8 find v(dout) at=$&s8
  meas tran d16 find v(dout) at=$&s16
  if okneg = 1
    if d8 < vhalf
      let worstneg = mv
    else
      let okneg = 0
    end
  end
  if okpos = 1
    if d16 > vhalf
      let worstpos = mv
    else
      let okpos = 0
    end
  end
  if okneg + okpos = 0
    break
  end
  let k = k + 1
end
let memory = worstneg
if worstpos > worstneg
  let memory = worstpos
end
echo "memory_neg_mv = $&worstneg"
echo "memory_pos_mv = $&worstpos"
echo "memory_mv = $&memory"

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
