* memory: offset of comparator 5 fired again after a reset window, after a 1 and after a 0

* parameters
* The window runs from the half-supply crossing of the falling clock edge to that of the next rising edge.
.param supply={vdd}
.csparam supply={vdd}
.param vcm=0.7 first=50m vin=0 window=700p
.csparam stop={2.62n+window}

* sources
* Step the input 200 ps before the first reset, after the first decision has settled.
vdd vdd 0 {supply}
vclk clk 0 pwl(0 0 100p 0 120p {supply} 1.1n {supply} 1.12n 0 {1.1n+window} 0 {1.12n+window} {supply})
vinp inp 0 pwl(0 {vcm+first/2} 0.9n {vcm+first/2} 0.92n {vcm+vin/2})
vinn inn 0 pwl(0 {vcm-first/2} 0.9n {vcm-first/2} 0.92n {vcm-vin/2})
vcalp calp 0 {supply/2}
vcalm calm 0 {supply/2}

* device under test, with matched output loads
xdut clk inp inn calp calm outp outn vdd 0 catkin_cmp_c5
cloadp outp 0 5f
cloadn outn 0 5f

.control
set search_steps = 14

* first decision a 1, then a 0
foreach decision 1 0
  let first_input = (2*$decision - 1)*50m
  alterparam first = $&first_input

  * bisect the second input without noise
  * End at the window edge when nothing flips, so that the run stays valid.
  set low = -0.02
  set high = 0.02
  repeat $search_steps
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    tran 2p $&stop
    let final = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if final > 0
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset_mv = ($low + $high)/2*1000
  set offset$decision = "$&offset_mv"
end

* difference of the two offsets
let offset_after_one_mv = $offset1
let offset_after_zero_mv = $offset0
let memory_mv = offset_after_one_mv - offset_after_zero_mv
echo "offset_after_one_mv = $&offset_after_one_mv"
echo "offset_after_zero_mv = $&offset_after_zero_mv"
echo "memory_mv = $&memory_mv"
.endc
.end
