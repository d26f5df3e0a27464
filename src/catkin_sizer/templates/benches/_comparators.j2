{#- Shared pieces of the six-comparator testbenches -#}
{%- macro sources(comparators, trimmed, load="5f") -%}
{%- for comparator in comparators %}
* comparator {{ comparator.index }} at {{ "%.3f" % comparator.vcm }} V
vinp_{{ comparator.name }} inp_{{ comparator.name }} 0 {vcm_{{ comparator.name }}+vin_{{ comparator.name }}/2}
vinn_{{ comparator.name }} inn_{{ comparator.name }} 0 {vcm_{{ comparator.name }}-vin_{{ comparator.name }}/2}
{%- if trimmed %}
vcalp_{{ comparator.name }} calp_{{ comparator.name }} 0 {supply*(1+trim_{{ comparator.name }})/2}
vcalm_{{ comparator.name }} calm_{{ comparator.name }} 0 {supply*(1-trim_{{ comparator.name }})/2}
x{{ comparator.name }} clk inp_{{ comparator.name }} inn_{{ comparator.name }} calp_{{ comparator.name }} calm_{{ comparator.name }} outp_{{ comparator.name }} outn_{{ comparator.name }} vdd 0 catkin_cmp_{{ comparator.name }}
{%- else %}
x{{ comparator.name }} clk inp_{{ comparator.name }} inn_{{ comparator.name }} half half outp_{{ comparator.name }} outn_{{ comparator.name }} vdd 0 catkin_cmp_{{ comparator.name }}
{%- endif %}
cloadp_{{ comparator.name }} outp_{{ comparator.name }} 0 {{ load }}
cloadn_{{ comparator.name }} outn_{{ comparator.name }} 0 {{ load }}
{%- endfor %}
{%- endmacro %}

{%- macro bisect(comparators, parameter, low, high, steps, sense, step="20p", stop="1.1n") -%}
{%- for comparator in comparators %}
set low_{{ comparator.name }} = "{{ low }}"
set high_{{ comparator.name }} = "{{ high }}"
{%- endfor %}
repeat {{ steps }}
{%- for comparator in comparators %}
  let middle = ($low_{{ comparator.name }} + $high_{{ comparator.name }})/2
  set middle_{{ comparator.name }} = "$&middle"
  alterparam {{ parameter }}_{{ comparator.name }} = $middle_{{ comparator.name }}
{%- endfor %}
  reset
  tran {{ step }} {{ stop }}
{%- for comparator in comparators %}
  let final = v(outp_{{ comparator.name }})[length(v(outp_{{ comparator.name }}))-1] - v(outn_{{ comparator.name }})[length(v(outn_{{ comparator.name }}))-1]
  if final > 0
    set {{ "high" if sense == "input" else "low" }}_{{ comparator.name }} = "$middle_{{ comparator.name }}"
  else
    set {{ "low" if sense == "input" else "high" }}_{{ comparator.name }} = "$middle_{{ comparator.name }}"
  end
{%- endfor %}
end
{%- endmacro %}
