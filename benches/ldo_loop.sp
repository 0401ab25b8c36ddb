kregfront LDO loop gains, fast and slow loops at 0.1 mA and 5 mA, fast loop at 8 mA and on the channel

vdd vdd 0 {vdd}
vvset vset_source 0 0.7
rvset vset_source vset 10k
cvset vset 0 1p

* closed-loop reference, to compare operating points with the opened loops
xreference vdd vset reference 0 ldo
ireference reference 0 5m

* light load, loops opened at the pass gate (fast) and at the M10 gate (slow)
xlcore vdd vset lreg 0 lctl lf lvg ldo_core
xlfollower lf lctl_gate lreg ldo_follower
xlpass lreg lvg_gate vdd ldo_pass
il lreg 0 0.1m
vlf lvg_gate lvg dc 0 ac 0
ilf 0 lvg_gate dc 0 ac 0
vls lctl_gate lctl dc 0 ac 0
ils 0 lctl_gate dc 0 ac 0

* heavy load
xhcore vdd vset hreg 0 hctl hf hvg ldo_core
xhfollower hf hctl_gate hreg ldo_follower
xhpass hreg hvg_gate vdd ldo_pass
ih hreg 0 5m
vhf hvg_gate hvg dc 0 ac 0
ihf 0 hvg_gate dc 0 ac 0
vhs hctl_gate hctl dc 0 ac 0
ihs 0 hctl_gate dc 0 ac 0

* top of the design range, fast loop only
xmcore vdd vset mreg 0 mctl mf mvg ldo_core
xmfollower mf mctl mreg ldo_follower
xmpass mreg mvg_gate vdd ldo_pass
im mreg 0 8m
vmf mvg_gate mvg dc 0 ac 0
imf 0 mvg_gate dc 0 ac 0

* the channel's own load in test mode: core, buffer and both replicas, wires on vreg
xccore vdd vset creg 0 cctl cf cvg ldo_core
xcfollower cf cctl creg ldo_follower
xcpass creg cvg_gate vdd ldo_pass
vcf cvg_gate cvg dc 0 ac 0
icf 0 cvg_gate dc 0 ac 0
vcload creg crail 0
vhigh high 0 {vdd}
ccin cin 0 520f
xctia cin ctia ctia crail 0 tia_core
xcbuffer ctia cout crail 0 tia_buffer
xcpost cout 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
crin crin 0 10f
xcreplica crin crtia crtia high crail 0 tia_replica
xcrbuffer crtia cref high crail 0 buffer_replica
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
ccw creg 0 20f

.control
save reference lreg hreg mreg creg cvg cvg_gate i(vcf) i(vcload) lvg lvg_gate lctl lctl_gate hvg hvg_gate hctl hctl_gate mvg mvg_gate
+ i(vlf) i(vls) i(vhf) i(vhs) i(vmf)
set wr_singlescale
set wr_vecnames

op
print v(reference) v(hreg) v(lreg) v(mreg) v(creg)
let load = i(vcload) * 1e3
echo "i_channel_ma = $&load"


* each loop: voltage run, then current run
alter @vlf[acmag] = 1
ac dec 20 100 1g
let va = v(lvg)
let vb = v(lvg_gate)
set voltage_run = $curplot
alter @vlf[acmag] = 0
alter @ilf[acmag] = 1
ac dec 20 100 1g
let ia = i(vlf)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_fast_light.txt va vb ia
alter @ilf[acmag] = 0

alter @vhf[acmag] = 1
ac dec 20 100 1g
let va = v(hvg)
let vb = v(hvg_gate)
set voltage_run = $curplot
alter @vhf[acmag] = 0
alter @ihf[acmag] = 1
ac dec 20 100 1g
let ia = i(vhf)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_fast_heavy.txt va vb ia
alter @ihf[acmag] = 0

alter @vmf[acmag] = 1
ac dec 20 100 1g
let va = v(mvg)
let vb = v(mvg_gate)
set voltage_run = $curplot
alter @vmf[acmag] = 0
alter @imf[acmag] = 1
ac dec 20 100 1g
let ia = i(vmf)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_fast_8ma.txt va vb ia
alter @imf[acmag] = 0

alter @vcf[acmag] = 1
ac dec 20 100 1g
let va = v(cvg)
let vb = v(cvg_gate)
set voltage_run = $curplot
alter @vcf[acmag] = 0
alter @icf[acmag] = 1
ac dec 20 100 1g
let ia = i(vcf)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_fast_channel.txt va vb ia
alter @icf[acmag] = 0

alter @vls[acmag] = 1
ac dec 20 100 1g
let va = v(lctl)
let vb = v(lctl_gate)
set voltage_run = $curplot
alter @vls[acmag] = 0
alter @ils[acmag] = 1
ac dec 20 100 1g
let ia = i(vls)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_slow_light.txt va vb ia
alter @ils[acmag] = 0

alter @vhs[acmag] = 1
ac dec 20 100 1g
let va = v(hctl)
let vb = v(hctl_gate)
set voltage_run = $curplot
alter @vhs[acmag] = 0
alter @ihs[acmag] = 1
ac dec 20 100 1g
let ia = i(vhs)
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
wrdata ldo_slow_heavy.txt va vb ia
.endc
.end
