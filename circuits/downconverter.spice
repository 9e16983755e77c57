* downconverter: top level
.include lo_core.spice
.include tia.spice
.include trim_dac.spice
.include comparator.spice
.include bias.spice

.subckt downconverter lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n iref clk
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_i5_b code_i4_b code_i3_b code_i2_b code_i1_b code_i0_b
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 code_q5_b code_q4_b code_q3_b code_q2_b code_q1_b code_q0_b
+ search search_b cmp_i cmp_q rdy_i rdy_q vdd vss

* LO path and mixers
xlo lo_p lo_n rf_p rf_n mi_p mi_n mq_p mq_n vdd vss lo_core

* amplifiers
xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd vss tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd vss tia

* offset trim
xdac_i code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_i5_b code_i4_b code_i3_b code_i2_b code_i1_b code_i0_b search search_b mi_p mi_n ib_dac_i vdd vss trim_dac
xdac_q code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ code_q5_b code_q4_b code_q3_b code_q2_b code_q1_b code_q0_b search search_b mq_p mq_n ib_dac_q vdd vss trim_dac
xcmp_i bbi_p bbi_n clk cmp_i rdy_i vdd vss comparator
xcmp_q bbq_p bbq_n clk cmp_q rdy_q vdd vss comparator

xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd vss bias

* estimated wire loads, 1 fF per 10 um
cw_mi_p mi_p vss 12f
cw_mi_n mi_n vss 12f
cw_mq_p mq_p vss 12f
cw_mq_n mq_n vss 12f
cw_bbi_p bbi_p vss 8f
cw_bbi_n bbi_n vss 8f
cw_bbq_p bbq_p vss 8f
cw_bbq_n bbq_n vss 8f
cw_vcm vcm vss 20f
cw_ib1 ib_tia_i vss 20f
cw_ib2 ib_tia_q vss 20f
cw_ib3 ib_dac_i vss 20f
cw_ib4 ib_dac_q vss 20f
cw_clk clk vss 15f
cw_search search vss 20f
cw_search_b search_b vss 20f
.ends downconverter
