* lo_core: polyphase network, limiters and both mixers
.include polyphase.spice
.include limiter.spice
.include mixer.spice

.subckt lo_core lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n vdd vss

* quadrature from the differential LO
xpoly lo_p vss lo_n vss ph_ip ph_qp ph_in ph_qn vss polyphase

* limiters, each inverting
xlim_ip ph_ip lo_ip vdd vss limiter
xlim_qp ph_qp lo_qp vdd vss limiter
xlim_in ph_in lo_in vdd vss limiter
xlim_qn ph_qn lo_qn vdd vss limiter

* switches
xmix_i rf_p rf_n lo_ip lo_in bbi_p bbi_n vss mixer
xmix_q rf_p rf_n lo_qp lo_qn bbq_p bbq_n vss mixer

* estimated wire loads, 1 fF per 10 um
cw_lo_p lo_p vss 5f
cw_lo_n lo_n vss 5f
cw_ph_ip ph_ip vss 3f
cw_ph_qp ph_qp vss 3f
cw_ph_in ph_in vss 3f
cw_ph_qn ph_qn vss 3f
cw_lo_ip lo_ip vss 30f
cw_lo_qp lo_qp vss 30f
cw_lo_in lo_in vss 30f
cw_lo_qn lo_qn vss 30f
cw_rf_p rf_p vss 20f
cw_rf_n rf_n vss 20f
cw_bbi_p bbi_p vss 10f
cw_bbi_n bbi_n vss 10f
cw_bbq_p bbq_p vss 10f
cw_bbq_n bbq_n vss 10f
.ends lo_core
