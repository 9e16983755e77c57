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

.ends lo_core
