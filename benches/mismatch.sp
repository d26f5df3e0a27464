* mismatch: offset of comparator 5 at its own Vcm, one mismatch sample a run

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 vin=0

* sources
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 100p 20p 20p 1n 2n)
vinp inp 0 {vcm+vin/2}
vinn inn 0 {vcm-vin/2}
vcalp calp 0 {supply/2}
vcalm calm 0 {supply/2}

* device under test, with matched output loads
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 5f
cloadn outn 0 5f

.control
set search_steps = 14

* bisect the input without noise
* End at the window edge when nothing flips, so that the run stays valid.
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
let offset_c5_mv = ($low + $high)/2*1000
echo "offset_c5_mv = $&offset_c5_mv"
.endc
.end
