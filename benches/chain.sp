chain: whole downconverter at mid-scale trim, LO and RF tone running
.include ../circuits/downconverter.spice

* The outputs settle for 60 ns before the record of one baseband period. Against 150 ns this
* keeps every figure within the allowances of doc/accuracy.rst.
.param flo=900e6 fbb={flo/256} rf_peak=5m settling=60n
.csparam bb_freq_hz={fbb}
.csparam rf_peak_v={rf_peak}
.csparam settle={settling}
.csparam record_end={settling + 1/fbb}

vdd vdd 0 {vdd}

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

* RF: floating 50 ohm source, 5 mV peak open circuit at fLO + fLO/256
vrf_p rf_src_p rf_mid sin(0 {rf_peak/2} {flo + fbb})
vrf_n rf_mid rf_src_n sin(0 {rf_peak/2} {flo + fbb})
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25
rrf_mid rf_mid 0 10meg

* trim held at mid-scale with the half-step on, comparators idle
xdut lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n iref 0
+ vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd
+ vdd 0 cmp_i cmp_q rdy_i rdy_q vdd 0 downconverter

* specified maximum baseband load
cl_bbi_p bbi_p 0 2p
cl_bbi_n bbi_n 0 2p
cl_bbq_p bbq_p 0 2p
cl_bbq_n bbq_n 0 2p
rl_bbi bbi_p bbi_n 20k
rl_bbq bbq_p bbq_n 20k
cl_cmp_i cmp_i 0 2f
cl_cmp_q cmp_q 0 2f

* trtol=14 runs in about two thirds of the time of the default 7 with the same
* figures. KLU at 14 moved the gain at ss_cold by 0.021 dB (doc/accuracy.rst).
.options trtol=14
.tran 40p {settling + 1/fbb} 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save bbi_p bbi_n bbq_p bbq_n vdd#branch
run
let vbi = v(bbi_p) - v(bbi_n)
let vbq = v(bbq_p) - v(bbq_n)
wrdata chain.dat vbi vbq
setplot tran1
meas tran isupply avg vdd#branch from=$&settle to=$&record_end
let supply_ma = -isupply * 1e3
print supply_ma
print bb_freq_hz
print rf_peak_v
rusage all
.endc
.end
