* {{ cell }}: replica of the OR gates' starving devices, biased by the vb current, {{ kit }}
{%- import "devices_" ~ kit ~ ".j2" as dev %}
.subckt {{ cell }} vb vdd vss
{{ dev.mos("REPLICA", "vb", "vb", "vss", "vss", devices.replica) }}
{{ dev.mos("DECOUPLING", "vss", "vb", "vss", "vss", devices.decoupling) }}
.ends {{ cell }}
