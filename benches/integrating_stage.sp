* integrating stage of catkin_cmp_c5 at its own Vcm, for the hand sizing
.lib cornerMOSlv.lib mos_tt
.param supply=1.2 vcm=0.7

* pair half with the tail on
vdd vdd 0 {supply}
vclk clk 0 {supply}
vin in 0 {vcm}
vdrain drain 0 0.9
xtail tail clk 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xinp drain in tail 0 sg13_lv_nmos w=4u l=0.13u ng=4
xinn drain in tail 0 sg13_lv_nmos w=4u l=0.13u ng=4
xlatch vdd vdd drain 0 sg13_lv_nmos w=2u l=0.13u ng=2

.control
op
let input_id_ua = @n.xinp.nsg13_lv_nmos[ids]*1e6
let input_gm_ms = @n.xinp.nsg13_lv_nmos[gm]*1e3
let input_gm_over_id = @n.xinp.nsg13_lv_nmos[gm]/@n.xinp.nsg13_lv_nmos[ids]
let input_vth_mv = @n.xinp.nsg13_lv_nmos[vth]*1e3
let latch_vth_mv = @n.xlatch.nsg13_lv_nmos[vth]*1e3
let tail_mv = v(tail)*1e3
echo "input_id_ua = $&input_id_ua"
echo "input_gm_ms = $&input_gm_ms"
echo "input_gm_over_id = $&input_gm_over_id"
echo "input_vth_mv = $&input_vth_mv"
echo "latch_vth_mv = $&latch_vth_mv"
echo "tail_mv = $&tail_mv"
.endc
.end
