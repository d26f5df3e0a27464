* sensitivity: {{ cell }} offset per device, written by python -m catkin_sizer.sensitivity
.include {{ header }}
.include {{ netlist }}

* parameters
.param supply={vdd}
.csparam supply={vdd}
.param vcm={{ vcm }}

* sources
vdd vdd 0 {supply}
vhalf half 0 {supply/2}
vclk clk 0 pulse(0 {supply} 100p 20p 20p 1n 2n)
vcommon common 0 {vcm}

* copies of the comparator
{%- for name, _ in copies %}
vinp_{{ name }} inp_{{ name }} common 0
vinn_{{ name }} inn_{{ name }} common 0
x{{ name }} clk inp_{{ name }} inn_{{ name }} half half outp_{{ name }} outn_{{ name }} vdd 0 {{ cell }}
cloadp_{{ name }} outp_{{ name }} 0 5f
cloadn_{{ name }} outn_{{ name }} 0 5f
{%- endfor %}

.control
* shift one device's threshold in each copy
{%- for name, shifts in copies %}
{%- for path, shift in shifts %}
alter {{ path }} = {{ "%.6g" % shift }}
{%- endfor %}
{%- endfor %}

* Move the inputs with alter, not alterparam, because the reset that alterparam needs would undo the shifts.
* Alter only the small sources above the common mode, since alter takes a value to six digits.
* Let each decision run to 1 ns after the clock, since microvolt inputs regenerate late.
{%- for name, _ in copies %}
set low_{{ name }} = "{{ -window }}"
set high_{{ name }} = "{{ window }}"
{%- endfor %}
repeat {{ steps }}
{%- for name, _ in copies %}
  let middle = ($low_{{ name }} + $high_{{ name }})/2
  set middle_{{ name }} = "$&middle"
  let positive = middle/2
  let negative = -middle/2
  alter vinp_{{ name }} dc = $&positive
  alter vinn_{{ name }} dc = $&negative
{%- endfor %}
  tran 20p 1.1n
{%- for name, _ in copies %}
  let final = v(outp_{{ name }})[length(v(outp_{{ name }}))-1] - v(outn_{{ name }})[length(v(outn_{{ name }}))-1]
  if final > 0
    set high_{{ name }} = "$middle_{{ name }}"
  else
    set low_{{ name }} = "$middle_{{ name }}"
  end
{%- endfor %}
end
{%- for name, _ in copies %}
let offset_{{ name }}_mv = ($low_{{ name }} + $high_{{ name }})/2*1000
echo "offset_{{ name }}_mv = $&offset_{{ name }}_mv"
{%- endfor %}
.endc
.end
