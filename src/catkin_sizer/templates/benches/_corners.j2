{#- Corner values that a deck picks by its supply -#}
{%- macro by_supply(design, values, scale=1.0) -%}
{ (supply < {{ "%.4g" % (0.95 * design.vdd) }}) ? {{ "%.4g" % (values.ss_hot * scale) }} : ((supply > {{ "%.4g" % (1.05 * design.vdd) }}) ? {{ "%.4g" % (values.ff_cold * scale) }} : {{ "%.4g" % (values.tt * scale) }}) }
{%- endmacro %}
