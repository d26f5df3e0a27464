* trim: comparator offset at its own Vcm with the trim at each end, and its short calibration

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 vin=0 trim=0

* sources, trim from -1 to 1
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 100p 20p 20p 1n 2n)
vinp inp 0 {vcm+vin/2}
vinn inn 0 {vcm-vin/2}
vcalp calp 0 {supply*(1+trim)/2}
vcalm calm 0 {supply*(1-trim)/2}

* device under test, with matched output loads
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 5f
cloadn outn 0 5f

.control
set search_steps = 14
set trim_steps = 12
set window = 0.15

* offset at both trim ends and the middle
foreach side 0 1 2
  let setting = $side - 1
  alterparam trim = $&setting
  let low = -$window
  let high = $window
  set low = "$&low"
  set high = "$&high"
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
  let offset_mv = ($low + $high)/2*1000
  set offset$side = "$&offset_mv"
end

* reach of the weaker side
let offset_min_mv = $offset0
let offset_mid_mv = $offset1
let offset_max_mv = $offset2
let reach_up = offset_max_mv
let reach_down = -offset_min_mv
let range_c5_mv = reach_up
if reach_down < reach_up
  let range_c5_mv = reach_down
end
echo "offset_min_mv = $&offset_min_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "range_c5_mv = $&range_c5_mv"

* calibrate in the short form
* Bisect the trim on the decision at zero input. The search ends at a trim limit when nothing flips.
alterparam vin = 0
set low = -1
set high = 1
repeat $trim_steps
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam trim = $middle
  reset
  tran 2p 1.1n
  let final = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if final > 0
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let trim_setting = ($low + $high)/2
set trim_setting = "$&trim_setting"
alterparam trim = $trim_setting

* offset left at the calibrated setting
let low = -$window
let high = $window
set low = "$&low"
set high = "$&high"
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
let residual_mv = abs(offset_left_mv)
echo "trim_setting = $trim_setting"
echo "offset_left_mv = $&offset_left_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
