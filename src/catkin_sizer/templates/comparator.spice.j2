* {{ cell }}: dynamic comparator with MOS-varactor trim, {{ kit }}
{%- import "devices_" ~ kit ~ ".j2" as dev %}
.subckt {{ cell }} clk inp inn calp calm outp outn vdd vss

* clocked tail and input pair
{{ dev.mos("TAIL", "tail", "clk", "vss", "vss", devices.tail) }}
{{ dev.mos("INP", "drain_p", "inp", "tail", "vss", devices.input) }}
{{ dev.mos("INN", "drain_n", "inn", "tail", "vss", devices.input) }}

* cross-coupled latch
{{ dev.mos("LATCHNP", "latch_p", "latch_n", "drain_p", "vss", devices.latch_n) }}
{{ dev.mos("LATCHNN", "latch_n", "latch_p", "drain_n", "vss", devices.latch_n) }}
{{ dev.mos("LATCHPP", "latch_p", "latch_n", "vdd", "vdd", devices.latch_p) }}
{{ dev.mos("LATCHPN", "latch_n", "latch_p", "vdd", "vdd", devices.latch_p) }}

* reset to vdd while clk is low
{{ dev.mos("RESETLP", "latch_p", "clk", "vdd", "vdd", devices.reset) }}
{{ dev.mos("RESETLN", "latch_n", "clk", "vdd", "vdd", devices.reset) }}
{{ dev.mos("RESETDP", "drain_p", "clk", "vdd", "vdd", devices.reset) }}
{{ dev.mos("RESETDN", "drain_n", "clk", "vdd", "vdd", devices.reset) }}

* trim varactors, gate on the trim pin and channel on the drain node
{{ dev.mos("VARP", "drain_p", "calp", "drain_p", "vss", devices.varactor) }}
{{ dev.mos("VARN", "drain_n", "calm", "drain_n", "vss", devices.varactor) }}

* matched output inverters, outputs low in reset
{{ dev.mos("INVNP", "outp", "latch_p", "vss", "vss", devices.inverter_n) }}
{{ dev.mos("INVPP", "outp", "latch_p", "vdd", "vdd", devices.inverter_p) }}
{{ dev.mos("INVNN", "outn", "latch_n", "vss", "vss", devices.inverter_n) }}
{{ dev.mos("INVPN", "outn", "latch_n", "vdd", "vdd", devices.inverter_p) }}
.ends {{ cell }}
