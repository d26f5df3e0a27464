* {{ cell }}: DAC buffers and bottom-plate drivers of one bit, {{ kit }}
{%- import "devices_" ~ kit ~ ".j2" as dev %}
.subckt {{ cell }} dp dn clkse bottom_p bottom_n reference vdd vss
{%- for plate in ("p", "n") %}
{%- set name = plate|upper %}
{#- A rising bottom plate moves on the lower side, so the other plate's decision drives it #}
{%- if body.kind == "rise" %}{% set decision = "dn" if plate == "p" else "dp" %}{% else %}{% set decision = "dp" if plate == "p" else "dn" %}{% endif %}

* {{ plate }} side, moved by {{ decision }}
{{ dev.mos("BUFFER1N" ~ name, "inverted_" ~ plate, decision, "stack_" ~ plate, "vss", devices.buffer1_n) }}
{{ dev.mos("SAMPLEN" ~ name, "stack_" ~ plate, "clkse", "vss", "vss", devices.buffer1_n) }}
{{ dev.mos("BUFFER1P" ~ name, "inverted_" ~ plate, decision, "vdd", "vdd", devices.buffer1_p) }}
{{ dev.mos("SAMPLEP" ~ name, "inverted_" ~ plate, "clkse", "vdd", "vdd", devices.buffer1_p) }}
{%- if body.stages == 2 %}
{{ dev.mos("BUFFER2N" ~ name, "buffered_" ~ plate, "inverted_" ~ plate, "vss", "vss", devices.buffer2_n) }}
{{ dev.mos("BUFFER2P" ~ name, "buffered_" ~ plate, "inverted_" ~ plate, "vdd", "vdd", devices.buffer2_p) }}
{%- endif %}
{%- if body.kind == "rise" %}
{{ dev.mos("ACTIVE" ~ name, "bottom_" ~ plate, "inverted_" ~ plate, "reference", "vdd", devices.active) }}
{{ dev.mos("HOLD" ~ name, "bottom_" ~ plate, "inverted_" ~ plate, "vss", "vss", devices.hold) }}
{%- elif body.kind == "fall" %}
{{ dev.mos("ACTIVE" ~ name, "bottom_" ~ plate, "buffered_" ~ plate, "vss", "vss", devices.active) }}
{{ dev.mos("HOLD" ~ name, "bottom_" ~ plate, "buffered_" ~ plate, "reference", "vdd", devices.hold) }}
{%- else %}
{{ dev.mos("ACTIVE" ~ name, "bottom_" ~ plate, "buffered_" ~ plate, "vss", "vss", devices.active) }}
{{ dev.mos("GATEN" ~ name, "bottom_" ~ plate, "inverted_" ~ plate, "reference", "vss", devices.gate_n) }}
{{ dev.mos("GATEP" ~ name, "bottom_" ~ plate, "buffered_" ~ plate, "reference", "vdd", devices.gate_p) }}
{%- endif %}
{%- endfor %}
.ends {{ cell }}
