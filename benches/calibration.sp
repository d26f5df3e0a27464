* calibration: full form, trim stepped until the comparator gives ones half the time, with noise

* parameters, noise from the noise testbench
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 vin=0 trim=0 noise=327u period=2n
.csparam period=2n

* zero input with noise
* Let trnoise draw one value a period and raise the clock just after it, so that each firing sees one value.
vnoisep inp inp_source trnoise({noise} {period} 0 0)
vnoisen inn inn_source trnoise({noise} {period} 0 0)
vinp inp_source 0 {vcm+vin/2}
vinn inn_source 0 {vcm-vin/2}
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 20p 20p 20p {period/2} {period})
vcalp calp 0 {supply*(1+trim)/2}
vcalm calm 0 {supply*(1-trim)/2}

* device under test, with matched output loads
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 5f
cloadn outn 0 5f

.control
set firings = 200
set trim_steps = 8
set search_steps = 14
let record = $firings*period
set record = "$&record"

* bisect the trim on the share of ones
set low = -1
set high = 1
repeat $trim_steps
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam trim = $middle
  reset
  tran 5p $record
  meas tran high_p avg v(outp)
  meas tran high_n avg v(outn)
  let ones = high_p/(high_p + high_n)
  echo "step trim $middle ones $&ones"
  if ones > 0.5
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let trim_setting = ($low + $high)/2
set trim_setting = "$&trim_setting"

* share of ones at the final setting
alterparam trim = $trim_setting
reset
tran 5p $record
meas tran high_p avg v(outp)
meas tran high_n avg v(outn)
let ones_final = high_p/(high_p + high_n)
set ones_final = "$&ones_final"

* offset left, without noise
alterparam noise = 0
set low = -0.15
set high = 0.15
repeat $search_steps
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 2p 1.1n
  let final = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if final > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset_left_mv = ($low + $high)/2*1000
let residual_full_mv = abs(offset_left_mv)
echo "trim_setting_full = $trim_setting"
echo "ones_final = $ones_final"
echo "offset_left_full_mv = $&offset_left_mv"
echo "residual_full_mv = $&residual_full_mv"
.endc
.end
