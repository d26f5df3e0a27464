* vcm: top-plate common mode of the capacitive DAC while six comparators fire in turn

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm_in=0.68 cu_side=1.92 makeup_side=0 extra_load=21.9f
* input of 21.5 LSB, scaled with the supply as the DAC steps are
.param vin={0.39375*supply}
.param unit={cu_side*1e-6} makeup={makeup_side*1e-6}

* sources
vdd vdd 0 {supply}
vhalf half 0 {supply/2}

* sampled input
* Hold the top plates through 1 Tohm only, so that they float after the sampling.
vsample_p sample_p 0 {vcm_in+vin/2}
vsample_n sample_n 0 {vcm_in-vin/2}
rhold_p sample_p top_p 1e12
rhold_n sample_n top_n 1e12
.ic v(top_p)={vcm_in+vin/2} v(top_n)={vcm_in-vin/2}

* comparator clocks, 1 ns apart
vclk_c5 clk_c5 0 pulse(0 {supply} 1n 20p 20p 10n 20n)
vclk_c4 clk_c4 0 pulse(0 {supply} 2n 20p 20p 10n 20n)
vclk_c3 clk_c3 0 pulse(0 {supply} 3n 20p 20p 10n 20n)
vclk_c2 clk_c2 0 pulse(0 {supply} 4n 20p 20p 10n 20n)
vclk_c1 clk_c1 0 pulse(0 {supply} 5n 20p 20p 10n 20n)
vclk_c0 clk_c0 0 pulse(0 {supply} 6n 20p 20p 10n 20n)

* bottom plates of the p side
* Step each bit 0.7 ns after its comparator's clock, as the ideal decisions for +21.5 LSB ask.
vbottom8p bottom8p 0 0
vbottom4p bottom4p 0 0
vbottom2p bottom2p 0 pwl(0 0 3.7n 0 3.72n {supply})
vbottom_left_p bottom_left_p 0 pwl(0 {supply} 4.7n {supply} 4.72n 0)
vbottom_right_p bottom_right_p 0 {supply/2}

* bottom plates of the n side
vbottom8n bottom8n 0 pwl(0 0 1.7n 0 1.72n {supply})
vbottom4n bottom4n 0 pwl(0 0 2.7n 0 2.72n {supply})
vbottom2n bottom2n 0 0
vbottom_left_n bottom_left_n 0 {supply}
vbottom_right_n bottom_right_n 0 pwl(0 {supply/2} 5.7n {supply/2} 5.72n 0)

* DAC of the p side
xc8p top_p bottom8p cap_cmim w={unit} l={unit} m=8
xc4p top_p bottom4p cap_cmim w={unit} l={unit} m=4
xc2p top_p bottom2p cap_cmim w={unit} l={unit} m=2
xc_left_p top_p bottom_left_p cap_cmim w={unit} l={unit}
xc_right_p top_p bottom_right_p cap_cmim w={unit} l={unit}
cextra_p top_p 0 {extra_load}

* DAC of the n side
xc8n top_n bottom8n cap_cmim w={unit} l={unit} m=8
xc4n top_n bottom4n cap_cmim w={unit} l={unit} m=4
xc2n top_n bottom2n cap_cmim w={unit} l={unit} m=2
xc_left_n top_n bottom_left_n cap_cmim w={unit} l={unit}
xc_right_n top_n bottom_right_n cap_cmim w={unit} l={unit}
cextra_n top_n 0 {extra_load}

* makeup capacitors
.if (makeup_side > 0)
xmakeup_p top_p 0 cap_cmim w={makeup} l={makeup}
xmakeup_n top_n 0 cap_cmim w={makeup} l={makeup}
.endif

* comparators, with matched output loads
xc5 clk_c5 top_p top_n half half outp_c5 outn_c5 vdd 0 catkin_cmp_c5
xc4 clk_c4 top_p top_n half half outp_c4 outn_c4 vdd 0 catkin_cmp_c4
xc3 clk_c3 top_p top_n half half outp_c3 outn_c3 vdd 0 catkin_cmp_c3
xc2 clk_c2 top_p top_n half half outp_c2 outn_c2 vdd 0 catkin_cmp_c2
xc1 clk_c1 top_p top_n half half outp_c1 outn_c1 vdd 0 catkin_cmp_c1
xc0 clk_c0 top_p top_n half half outp_c0 outn_c0 vdd 0 catkin_cmp_c0
cloadp_c5 outp_c5 0 5f
cloadn_c5 outn_c5 0 5f
cloadp_c4 outp_c4 0 5f
cloadn_c4 outn_c4 0 5f
cloadp_c3 outp_c3 0 5f
cloadn_c3 outn_c3 0 5f
cloadp_c2 outp_c2 0 5f
cloadn_c2 outn_c2 0 5f
cloadp_c1 outp_c1 0 5f
cloadn_c1 outn_c1 0 5f
cloadp_c0 outp_c0 0 5f
cloadn_c0 outn_c0 0 5f

.control
* The print step caps ngspice's own step. At 20 ps every Vcm and the kickback were within 0.01 mV of a 1 ps run,
* at a sixth of its CPU time (doc/comparator.md, Print steps).
tran 20p 7n
let common = (v(top_p) + v(top_n))/2
let threshold = supply/2

* common mode 10 ps before each clock edge
meas tran common_c5 find common at=0.99n
meas tran common_c4 find common at=1.99n
meas tran common_c3 find common at=2.99n
meas tran common_c2 find common at=3.99n
meas tran common_c1 find common at=4.99n
meas tran common_c0 find common at=5.99n
let vcm_c5_mv = common_c5*1000
let vcm_c4_mv = common_c4*1000
let vcm_c3_mv = common_c3*1000
let vcm_c2_mv = common_c2*1000
let vcm_c1_mv = common_c1*1000
let vcm_c0_mv = common_c0*1000

* kickback of comparator 5
meas tran common_fired find common at=1.69n
let kickback_mv = (common_fired - common_c5)*1000

* decisions at the end of each window
meas tran final_c5 find v(outp_c5) at=1.99n
meas tran final_c4 find v(outp_c4) at=2.99n
meas tran final_c3 find v(outp_c3) at=3.99n
meas tran final_c2 find v(outp_c2) at=4.99n
meas tran final_c1 find v(outp_c1) at=5.99n
meas tran final_c0 find v(outp_c0) at=6.99n
let d5 = final_c5 gt threshold
let d4 = final_c4 gt threshold
let d3 = final_c3 gt threshold
let d2 = final_c2 gt threshold
let d1 = final_c1 gt threshold
let d0 = final_c0 gt threshold

echo "vcm_c5_mv = $&vcm_c5_mv"
echo "vcm_c4_mv = $&vcm_c4_mv"
echo "vcm_c3_mv = $&vcm_c3_mv"
echo "vcm_c2_mv = $&vcm_c2_mv"
echo "vcm_c1_mv = $&vcm_c1_mv"
echo "vcm_c0_mv = $&vcm_c0_mv"
echo "kickback_mv = $&kickback_mv"
echo "d5 = $&d5"
echo "d4 = $&d4"
echo "d3 = $&d3"
echo "d2 = $&d2"
echo "d1 = $&d1"
echo "d0 = $&d0"
.endc
.end
