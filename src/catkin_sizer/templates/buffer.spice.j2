* {{ cell }}: two-inverter buffer of a comparator output, {{ kit }}
{%- import "devices_" ~ kit ~ ".j2" as dev %}
.subckt {{ cell }} in out vdd vss
{{ dev.mos("FIRSTN", "inverted", "in", "vss", "vss", devices.first_n) }}
{{ dev.mos("FIRSTP", "inverted", "in", "vdd", "vdd", devices.first_p) }}
{{ dev.mos("SECONDN", "out", "inverted", "vss", "vss", devices.second_n) }}
{{ dev.mos("SECONDP", "out", "inverted", "vdd", "vdd", devices.second_p) }}
.ends {{ cell }}
