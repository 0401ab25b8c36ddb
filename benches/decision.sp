kregfront replica-threshold decisions, code 12, the worst runs of PRBS-7
.include ../circuits/kregfront.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xbench vdd vlogic in out ref clk_cmp dout clk_cmp_drive bits_drive bits_drive zero zero code_drive code_drive zero zero high fixture

* 250 Mb/s on bits 3 and 2, comparator clocked 3.0 ns behind each bit
* Seven ones, a lone zero, a one, six zeros, a lone one and two zeros: the longest runs of
* PRBS-7, each ended by a single bit of the other sign. The run starts settled on a one.
vbits bits_pattern 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 37n {vdd} 37.05n 0 61n 0 61.05n {vdd} 65n {vdd} 65.05n 0)
vclk_cmp clk_cmp_drive 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
vhigh high 0 {vdd}
vzero zero 0 0

* the operating points hold the bits and the copy's code apart from the pattern
vhold bits_drive bits_pattern dc {-vdd}
vcode code_drive 0 dc 0

* The transient runs only where the smaller eye half at DC lies below this, so a mismatch
* screen can simulate the worst samples alone.
.param screen_below = 1e9
vscreen screen 0 {screen_below}

.control
save v(vdd) v(clk_cmp) v(xbench.bit3) v(ref) v(out) v(dout) v(screen)
set wr_singlescale
set wr_vecnames

* no current, a sent zero and a sent one, at DC
op
set idle = $curplot
let supply = v(vdd)
alter vcode dc = $&supply
op
set zero = $curplot
alter vhold dc = 0
op
let idle_offset = ({$idle}.v(ref) - {$idle}.v(out)) * 1e3
let eye_zero = ({$zero}.v(out) - {$zero}.v(ref)) * 1e3
let eye_one = (v(ref) - v(out)) * 1e3
let offset = (v(ref) - ({$zero}.v(out) + v(out)) / 2) * 1e3
let eye_min = eye_zero
if eye_one < eye_zero
  let eye_min = eye_one
end
let limit = v(screen)
echo "idle_offset_mv = $&idle_offset"
echo "offset_mv = $&offset"
echo "eye_one_mv = $&eye_one"
echo "eye_zero_mv = $&eye_zero"
echo "eye_min_mv = $&eye_min"

* reltol 1e-3 and a 100 ps step where nothing switches halve the transient; the sampled
* margins move by less than 0.2 mV against reltol 1e-4 and 20 ps (decision at slow)
if eye_min < limit
  option reltol=1e-3
  tran 100p 74n
  let sent = v(xbench.bit3)
  let difference = v(ref) - v(out)
  wrdata decision.txt v(vdd) v(clk_cmp) sent difference v(dout)
else
  echo "screened out at DC" > screened.txt
end
.endc
.end
