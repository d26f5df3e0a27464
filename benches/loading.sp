* loading: comparator input capacitance and kickback onto a 60 fF source

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 step=10m csource=60f

* sources
* step inp in reset and after the decision
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 1n 20p 20p 2n 6n)
vinp inp 0 pwl(0 {vcm} 0.5n {vcm} 0.52n {vcm+step} 2.5n {vcm+step} 2.52n {vcm+2*step})
vinn inn 0 {vcm}
vcalp calp 0 {supply/2}
vcalm calm 0 {supply/2}
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 5f
cloadn outn 0 5f

* second copy on floating 60 fF sources
* Hold the sources near Vcm through 1 Tohm only, so that each kick stays on its source.
vcommon common 0 {vcm}
rsourcep common sourcep 1e12
rsourcen common sourcen 1e12
csourcep sourcep 0 {csource}
csourcen sourcen 0 {csource}
vhalf half 0 {supply/2}
xkick clk sourcep sourcen half half kickp kickn vdd 0 catkin_cmp_c5
ckickp kickp 0 5f
ckickn kickn 0 5f
.ic v(sourcep)={vcm+0.5m} v(sourcen)={vcm-0.5m}

.control
tran 1p 3n

* input capacitance from each step's charge
meas tran charge_reset integ i(vinp) from=0.45n to=0.95n
meas tran charge_firing integ i(vinp) from=2.45n to=2.95n
let input_cap_reset_ff = -charge_reset/10m*1e15
let input_cap_firing_ff = -charge_firing/10m*1e15

* kickback after the decision
meas tran common_before find v(sourcep) at=0.95n
meas tran other_before find v(sourcen) at=0.95n
meas tran common_after find v(sourcep) at=1.9n
meas tran other_after find v(sourcen) at=1.9n
let kickback_cm_mv = ((common_after + other_after) - (common_before + other_before))/2*1000
let kickback_dm_mv = ((common_after - other_after) - (common_before - other_before))*1000
let kickback_charge_fc = kickback_cm_mv*60e-3
echo "input_cap_reset_ff = $&input_cap_reset_ff"
echo "input_cap_firing_ff = $&input_cap_firing_ff"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_dm_mv = $&kickback_dm_mv"
echo "kickback_charge_fc = $&kickback_charge_fc"
.endc
.end
