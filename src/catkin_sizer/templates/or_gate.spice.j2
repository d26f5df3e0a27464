* {{ cell }}: dynamic OR with a starved pull-down and a clock driver, {{ kit }}
{%- import "devices_" ~ kit ~ ".j2" as dev %}
.subckt {{ cell }} dp dn clkse vb clk vdd vss

* precharge while clkse is low
{{ dev.mos("PRECHARGE", "dynamic", "clkse", "vdd", "vdd", devices.precharge) }}
{{ dev.mos("LOAD", "vss", "dynamic", "vss", "vss", devices.load) }}

* either decision pulls down through the starving device
{{ dev.mos("INPUTP", "dynamic", "dp", "middle", "vss", devices.input) }}
{{ dev.mos("INPUTN", "dynamic", "dn", "middle", "vss", devices.input) }}
{{ dev.mos("STARVE", "middle", "vb", "vss", "vss", devices.starve) }}

* clock driver, its last input lifted at once while clkse is low
{{ dev.mos("RESET", "second", "clkse", "vdd", "vdd", devices.reset) }}
{{ dev.mos("CHAIN1N", "first", "dynamic", "vss", "vss", devices.chain1_n) }}
{{ dev.mos("CHAIN1P", "first", "dynamic", "vdd", "vdd", devices.chain1_p) }}
{{ dev.mos("CHAIN2N", "second", "first", "vss", "vss", devices.chain2_n) }}
{{ dev.mos("CHAIN2P", "second", "first", "vdd", "vdd", devices.chain2_p) }}
{{ dev.mos("CHAIN3N", "clk", "second", "vss", "vss", devices.chain3_n) }}
{{ dev.mos("CHAIN3P", "clk", "second", "vdd", "vdd", devices.chain3_p) }}
.ends {{ cell }}
