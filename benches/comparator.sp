* comparator: offset and decision time against Vcm

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 vin=0 extra_load=0

* sources
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 100p 20p 20p 3n 6n)
vinp inp 0 {vcm+vin/2}
vinn inn 0 {vcm-vin/2}
vcalp calp 0 {supply/2}
vcalm calm 0 {supply/2}

* device under test, with each output's largest load in the converter, the drawn cells' input capacitance in
* designs/sg13g2/design.json (or_gates.output_load_ff)
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 {8.132f+extra_load}
cloadn outn 0 8.132f

.control
let half = supply/2
let threshold = 0.7*supply
set search_steps = 12

* sweep Vcm from 0.5 V to 1.1 V
foreach tag 050 060 070 080 090 100 110
  let common = $tag/100
  alterparam vcm = $&common

  * bisect the input for the offset
  * End at the window edge when nothing flips, so that the run stays valid.
  set low = -0.1
  set high = 0.1
  repeat $search_steps
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    tran 20p 1.5n
    let final = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if final > 0
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset = ($low + $high)/2
  let offset_mv = offset*1000
  echo "offset_mv_vcm$tag = $&offset_mv"

  * time the decision 1 mV past the offset
  * Print steps of 20 ps for the search and 5 ps here kept every figure within 0.5% of 2 ps and 1 ps
  * (doc/comparator.md, Print steps).
  let overdrive = offset + 1m
  alterparam vin = $&overdrive
  reset
  tran 5p 3n
  let decision = 0
  meas tran decision trig v(clk) val=$&half rise=1 targ v(outp) val=$&threshold rise=1
  if decision > 0
    let decision_ps = decision*1e12
    echo "decision_ps_vcm$tag = $&decision_ps"
  else
    echo "undecided_vcm$tag = 1"
  end
end
.endc
.end
