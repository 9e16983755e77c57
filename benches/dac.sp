dac: trim DAC transfer through the amplifier, switches frozen, real source
.include ../circuits/mixer.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice

* the amplifiers have a supply of their own so that their current can be read
vdd vdd 0 {vdd}
vdd_tia vdd_tia 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd 0 bias

* RF source, floating 50 ohm, terminated
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* LO frozen in the state (ip, qp)
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 {vdd}
vlo_qn lo_qn 0 0
xmix_i rf_p rf_n lo_ip lo_in mi_p mi_n 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn mq_p mq_n 0 mixer

xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd_tia 0 tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd_tia 0 tia

* I code under test, Q held at zero (code 32, search high)
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vsearch search 0 0
* complements, as the trim logic's output cells give them
bc5_b c5_b 0 v = v(vdd) - v(c5)
bc4_b c4_b 0 v = v(vdd) - v(c4)
bc3_b c3_b 0 v = v(vdd) - v(c3)
bc2_b c2_b 0 v = v(vdd) - v(c2)
bc1_b c1_b 0 v = v(vdd) - v(c1)
bc0_b c0_b 0 v = v(vdd) - v(c0)
bsearch_b search_b 0 v = v(vdd) - v(search)
xdac_i c5 c4 c3 c2 c1 c0 c5_b c4_b c3_b c2_b c1_b c0_b search search_b mi_p mi_n ib_dac_i vdd 0 trim_dac
xdac_q vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 mq_p mq_n ib_dac_q vdd 0 trim_dac

* estimated wire loads of the top level
cw_mi_p mi_p 0 12f
cw_mi_n mi_n 0 12f
cw_mq_p mq_p 0 12f
cw_mq_n mq_n 0 12f
cw_bbi_p bbi_p 0 8f
cw_bbi_n bbi_n 0 8f
cw_bbq_p bbq_p 0 8f
cw_bbq_n bbq_n 0 8f

.control
op
let vhigh = v(vdd)
let out = v(bbi_p) - v(bbi_n)
set code0 = $curplot

* code 63, then 32, search low
foreach bit c5 c4 c3 c2 c1 c0
  alter v$bit dc = {$code0}.vhigh
end
op
let out = v(bbi_p) - v(bbi_n)
set code63 = $curplot
foreach bit c4 c3 c2 c1 c0
  alter v$bit dc = 0
end
op
let out = v(bbi_p) - v(bbi_n)
set code32 = $curplot

* code 32, search high
alter vsearch dc = {$code0}.vhigh
op
let out = v(bbi_p) - v(bbi_n)
let dac_step_mv = 1000 * ({$code63}.out - {$code0}.out) / 63
let dac_range_mv = 1000 * ({$code63}.out - {$code0}.out)
let half_step_mv = 1000 * (out - {$code32}.out)
let dac_zero_mv = 1000 * out
let tia_vcm_v = (v(bbi_p) + v(bbi_n)) / 2
let tia_supply_ma = -1000 * i(vdd_tia) / 2
print dac_step_mv dac_range_mv half_step_mv dac_zero_mv tia_vcm_v tia_supply_ma
.endc
.end
