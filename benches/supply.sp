supply: current of each supply group with the LO running, trim at mid-scale, comparators idle
.include ../circuits/lo_core.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice

* Each group's current is averaged over 9 LO periods (10 ns) after 9 periods of settling,
* and again over the next 9, which is the same average after twice the settle.
.param flo=900e6 periods=9
.csparam lo_period={1/flo}
.csparam periods={periods}

* one supply a group
vdd_amplifiers vdd_amplifiers 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_rest vdd_rest 0 {vdd}

* logic levels, on sources of their own as the trim logic drives them
vhigh high 0 {vdd}
vsearch search 0 0
vsearch_b search_b 0 {vdd}
vclk clk 0 0

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1

* LO: 0.6 V peak differential, 25 ohm each leg
vlo_p lo_src_p 0 sin(0 0.3 {flo})
vlo_n lo_src_n 0 sin(0 -0.3 {flo})
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* RF port terminated, floating
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* LO path and mixers
xlo lo_p lo_n rf_p rf_n mi_p mi_n mq_p mq_n vdd_lo 0 lo_core

* amplifiers and bias
xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd_amplifiers 0 tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd_amplifiers 0 tia
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd_amplifiers 0 bias

* trim at code 32 with search low, comparators with the clock held low
xdac_i high 0 0 0 0 0 0 high high high high high search search_b mi_p mi_n ib_dac_i vdd_rest 0 trim_dac
xdac_q high 0 0 0 0 0 0 high high high high high search search_b mq_p mq_n ib_dac_q vdd_rest 0 trim_dac
xcmp_i bbi_p bbi_n clk cmp_i rdy_i vdd_rest 0 comparator
xcmp_q bbq_p bbq_n clk cmp_q rdy_q vdd_rest 0 comparator

* estimated wire loads of the top level, 1 fF per 10 um
cw_mi_p mi_p 0 12f
cw_mi_n mi_n 0 12f
cw_mq_p mq_p 0 12f
cw_mq_n mq_n 0 12f
cw_bbi_p bbi_p 0 8f
cw_bbi_n bbi_n 0 8f
cw_bbq_p bbq_p 0 8f
cw_bbq_n bbq_n 0 8f
cw_vcm vcm 0 20f
cw_ib1 ib_tia_i 0 20f
cw_ib2 ib_tia_q 0 20f
cw_ib3 ib_dac_i 0 20f
cw_ib4 ib_dac_q 0 20f
cw_clk clk 0 15f
cw_search search 0 20f
cw_search_b search_b 0 20f

* specified maximum baseband load
cl_bbi_p bbi_p 0 2p
cl_bbi_n bbi_n 0 2p
cl_bbq_p bbq_p 0 2p
cl_bbq_n bbq_n 0 2p
rl_bbi bbi_p bbi_n 20k
rl_bbq bbq_p bbq_n 20k
cl_cmp_i cmp_i 0 2f
cl_cmp_q cmp_q 0 2f

* trtol=14 as in the chain, but a 20 ps step limit. With 40 ps the LO path's current
* wanders by over 0.02 mA between neighbouring 10 ns windows at ff_hot, and with 20 ps
* it repeats to 0.001 mA once settled. A 10 ps limit reads it 0.008 mA lower at tt.
* The run goes 100 ps past the check window, because a meas at its last point fails.
.options trtol=14
.tran 20p {3*periods/flo + 100p} 0 20p

.control
set num_threads=1
option numdgt=12
save vdd_amplifiers#branch vdd_lo#branch vdd_rest#branch
run

let settle = periods * lo_period
let record_end = 2 * settle
let check_end = 3 * settle

* Charges at the window edges, so that each average covers whole LO periods exactly.
* A meas avg window starts and ends at the nearest time points inside it instead.
let charge_amplifiers = integ(i(vdd_amplifiers))
let charge_lo = integ(i(vdd_lo))
let charge_rest = integ(i(vdd_rest))
meas tran amplifiers_at_settle find charge_amplifiers at=$&settle
meas tran amplifiers_at_record_end find charge_amplifiers at=$&record_end
meas tran amplifiers_at_check_end find charge_amplifiers at=$&check_end
meas tran lo_at_settle find charge_lo at=$&settle
meas tran lo_at_record_end find charge_lo at=$&record_end
meas tran lo_at_check_end find charge_lo at=$&check_end
meas tran rest_at_settle find charge_rest at=$&settle
meas tran rest_at_record_end find charge_rest at=$&record_end
meas tran rest_at_check_end find charge_rest at=$&check_end

* averages after the settle and after twice the settle
let scale = -1e3 / settle
let supply_amplifiers_ma = scale * (amplifiers_at_record_end - amplifiers_at_settle)
let supply_lo_ma = scale * (lo_at_record_end - lo_at_settle)
let supply_rest_ma = scale * (rest_at_record_end - rest_at_settle)
let supply_total_ma = supply_amplifiers_ma + supply_lo_ma + supply_rest_ma
let later_amplifiers_ma = scale * (amplifiers_at_check_end - amplifiers_at_record_end)
let later_lo_ma = scale * (lo_at_check_end - lo_at_record_end)
let later_rest_ma = scale * (rest_at_check_end - rest_at_record_end)

* settle check
let worst_shift = 1
let shift_amplifiers = later_amplifiers_ma - supply_amplifiers_ma
let shift_lo = later_lo_ma - supply_lo_ma
let shift_rest = later_rest_ma - supply_rest_ma
echo "doubled settle moves amplifiers by $&shift_amplifiers mA, lo by $&shift_lo mA, rest by $&shift_rest mA"
let worst_shift = max(max(abs(shift_amplifiers), abs(shift_lo)), abs(shift_rest))

* The figures are printed only when a doubled settle moves none of them by 0.01 mA or
* more, so that an unsettled run leaves its rows without a figure and fails them.
if worst_shift lt 0.01
  print supply_amplifiers_ma
  print supply_lo_ma
  print supply_rest_ma
  print supply_total_ma
else
  echo "supply: not settled, a doubled settle moves a group by $&worst_shift mA"
end
rusage all
.endc
.end
