{#- Shared pieces of the six-comparator testbenches -#}
{%- macro sources(comparators, trimmed, load="5f") -%}
{%- for c in comparators %}
* comparator {{ c.index }} at {{ "%.3f" % c.vcm }} V
vinp_{{ c.name }} inp_{{ c.name }} 0 {vcm_{{ c.name }}+vin_{{ c.name }}/2}
vinn_{{ c.name }} inn_{{ c.name }} 0 {vcm_{{ c.name }}-vin_{{ c.name }}/2}
{%- if trimmed %}
vcalp_{{ c.name }} calp_{{ c.name }} 0 {supply*(1+trim_{{ c.name }})/2}
vcalm_{{ c.name }} calm_{{ c.name }} 0 {supply*(1-trim_{{ c.name }})/2}
x{{ c.name }} clk inp_{{ c.name }} inn_{{ c.name }} calp_{{ c.name }} calm_{{ c.name }} outp_{{ c.name }} outn_{{ c.name }} vdd 0 catkin_cmp_{{ c.name }}
{%- else %}
x{{ c.name }} clk inp_{{ c.name }} inn_{{ c.name }} half half outp_{{ c.name }} outn_{{ c.name }} vdd 0 catkin_cmp_{{ c.name }}
{%- endif %}
cloadp_{{ c.name }} outp_{{ c.name }} 0 {{ load }}
cloadn_{{ c.name }} outn_{{ c.name }} 0 {{ load }}
{%- endfor %}
{%- endmacro %}

{%- macro bisect(comparators, parameter, low, high, steps, sense, step="20p", stop="1.1n") -%}
{%- for c in comparators %}
set low_{{ c.name }} = "{{ low }}"
set high_{{ c.name }} = "{{ high }}"
{%- endfor %}
repeat {{ steps }}
{%- for c in comparators %}
  let middle = ($low_{{ c.name }} + $high_{{ c.name }})/2
  set middle_{{ c.name }} = "$&middle"
  alterparam {{ parameter }}_{{ c.name }} = $middle_{{ c.name }}
{%- endfor %}
  reset
  tran {{ step }} {{ stop }}
{%- for c in comparators %}
  let final = v(outp_{{ c.name }})[length(v(outp_{{ c.name }}))-1] - v(outn_{{ c.name }})[length(v(outn_{{ c.name }}))-1]
  if final > 0
    set {{ "high" if sense == "input" else "low" }}_{{ c.name }} = "$middle_{{ c.name }}"
  else
    set {{ "low" if sense == "input" else "high" }}_{{ c.name }} = "$middle_{{ c.name }}"
  end
{%- endfor %}
end
{%- endmacro %}
