trim: offset before and after the trim search, trim_sar through d_cosim
.include ../circuits/downconverter.spice

.param flo=900e6
.param tclk={64/flo}
.param release={tclk/32}

* Powered from the start. Start-up from the supply ramp is the startup bench's.
vdd vdd 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1

* LO: 0.6 V peak differential, 25 ohm each leg, running from the start
vlo_p lo_src_p 0 sin(0 0.3 {flo})
vlo_n lo_src_n 0 sin(0 -0.3 {flo})
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* RF port terminated, floating
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* The trim clock rises half a period after each multiple of tclk, so the
* release at 2.2 ns comes 33 ns before its first rising edge. The synchroniser
* holds mid-scale until the third rising edge at 178 ns, and the chain settles
* from its operating point well before that.
vclk trim_clk 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
vrst rst_n 0 pwl(0 0 {release-100p} 0 {release+100p} {vdd})

* trim logic
* The input threshold has no unknown band, because an unknown on a clock edge
* gives Verilog two posedges.
abridge_in [rst_n trim_clk cmp_i cmp_q] [d_rst_n d_clk d_cmp_i d_cmp_q] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asar [d_rst_n d_clk d_cmp_i d_cmp_q]
+ [d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_search d_strobe d_done] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1p
abridge_out [d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_search d_strobe d_done]
+ [l_code_i5 l_code_i4 l_code_i3 l_code_i2 l_code_i1 l_code_i0
+ l_code_q5 l_code_q4 l_code_q3 l_code_q2 l_code_q1 l_code_q0 l_search l_strobe l_done] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* logic outputs at the rails
bcode_i5 code_i5 0 v = v(vdd) * v(l_code_i5)
bcode_i4 code_i4 0 v = v(vdd) * v(l_code_i4)
bcode_i3 code_i3 0 v = v(vdd) * v(l_code_i3)
bcode_i2 code_i2 0 v = v(vdd) * v(l_code_i2)
bcode_i1 code_i1 0 v = v(vdd) * v(l_code_i1)
bcode_i0 code_i0 0 v = v(vdd) * v(l_code_i0)
bcode_q5 code_q5 0 v = v(vdd) * v(l_code_q5)
bcode_q4 code_q4 0 v = v(vdd) * v(l_code_q4)
bcode_q3 code_q3 0 v = v(vdd) * v(l_code_q3)
bcode_q2 code_q2 0 v = v(vdd) * v(l_code_q2)
bcode_q1 code_q1 0 v = v(vdd) * v(l_code_q1)
bcode_q0 code_q0 0 v = v(vdd) * v(l_code_q0)
bsearch search 0 v = v(vdd) * v(l_search)
bstrobe strobe 0 v = v(vdd) * v(l_strobe)

xdut lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n iref strobe
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ search cmp_i cmp_q vdd 0 downconverter

* specified maximum baseband load
cl_bbi_p bbi_p 0 2p
cl_bbi_n bbi_n 0 2p
cl_bbq_p bbq_p 0 2p
cl_bbq_n bbq_n 0 2p
rl_bbi bbi_p bbi_n 20k
rl_bbq bbq_p bbq_n 20k

* logic inputs
cl_cmp_i cmp_i 0 2f
cl_cmp_q cmp_q 0 2f

.options klu

.control
set num_threads=1
* An XSPICE device drops trtol to 1, which doubles the run time. 14 gave the
* same offsets as 7 at tt and ss_cold (doc/accuracy.rst).
set xtrtol=14
save vdd trim_clk strobe l_done l_search bbi_p bbi_n bbq_p bbq_n cmp_i cmp_q xdut.vcm
+ l_code_i5 l_code_i4 l_code_i3 l_code_i2 l_code_i1 l_code_i0
+ l_code_q5 l_code_q4 l_code_q3 l_code_q2 l_code_q1 l_code_q0

* 542 LO periods: 40 ns after done at the 8th edge, then 24 whole periods
let tlo = 1/900e6
let tclk = 64 * tlo
let tstep = tlo / 40
let tstop = 542 * tlo
tran $&tstep $&tstop 0 25p

let vhigh = v(vdd)[0]
let half = vhigh / 2
let release = tclk / 32

* The codes hold 32 with search high until the first strobe, so the untrimmed
* offset is read over the 90 LO periods before it. At ss_cold the outputs are
* then within 0.05 mV of their settled level.
let window_end = 156 * tlo
let window_start = window_end - 100n

let vbi = v(bbi_p) - v(bbi_n)
let vbq = v(bbq_p) - v(bbq_n)

* untrimmed offset, mid-scale with the half-step on
meas tran pre_i avg vbi from=$&window_start to=$&window_end
meas tran pre_q avg vbq from=$&window_start to=$&window_end
let offset_untrimmed_mv = max(abs(pre_i), abs(pre_q)) * 1e3

* Start state. The operating point can land on the amplifiers' second state
* with both outputs high, so both output common modes must sit near vcm (up to
* 32 mV off at the crossings in the working state) and hold still over the window. A
* d_cosim that could not load its model drives every output low, so the codes
* must read 32 with search high.
meas tran cm_ref avg v(xdut.vcm) from=$&window_start to=$&window_end
let window_mid = window_start + 50n
let cm_i = (v(bbi_p) + v(bbi_n)) / 2
let cm_q = (v(bbq_p) + v(bbq_n)) / 2
meas tran cm_i_early avg cm_i from=$&window_start to=$&window_mid
meas tran cm_i_late avg cm_i from=$&window_mid to=$&window_end
meas tran cm_q_early avg cm_q from=$&window_start to=$&window_mid
meas tran cm_q_late avg cm_q from=$&window_mid to=$&window_end
let cm_error_mv = 1e3 * max(abs(cm_i_late - cm_ref), abs(cm_q_late - cm_ref))
let cm_drift_mv = 1e3 * max(abs(cm_i_late - cm_i_early), abs(cm_q_late - cm_q_early))
let code_i_now = 32*v(l_code_i5) + 16*v(l_code_i4) + 8*v(l_code_i3) + 4*v(l_code_i2) + 2*v(l_code_i1) + v(l_code_i0)
let code_q_now = 32*v(l_code_q5) + 16*v(l_code_q4) + 8*v(l_code_q3) + 4*v(l_code_q2) + 2*v(l_code_q1) + v(l_code_q0)
meas tran reset_i find code_i_now at=$&window_end
meas tran reset_q find code_q_now at=$&window_end
meas tran reset_search find v(l_search) at=$&window_end
let reset_ok = (abs(reset_i - 32) lt 0.5) * (abs(reset_q - 32) lt 0.5) * (reset_search gt 0.5)
let cm_ok = (cm_error_mv lt 100) * (cm_drift_mv lt 2)
echo "start state: output common modes $&cm_error_mv mV from vcm, drifting $&cm_drift_mv mV"

* search time and the clock edge that ends it
meas tran tdone when v(l_done)=0.5 rise=1
let done_ns = (tdone - release) * 1e9
let done_edge = 0
let rising = floor((tstop - tclk / 2) / tclk) + 1
let edge = 1
while edge le rising
  meas tran tedge when v(trim_clk)=$&half rise=$&edge
  if (tedge gt release) and (tedge le tdone)
    let done_edge = done_edge + 1
  end
  let edge = edge + 1
end

* Each decision is registered at the falling edge after its strobe, so both
* comparator outputs must be at a rail there, else a latch was left metastable.
meas tran tstrobe when v(strobe)=$&half rise=1
let undecided = 0
let trial = 0
let falling = floor(tstop / tclk)
let edge = 1
while edge le falling
  meas tran tfall when v(trim_clk)=$&half fall=$&edge
  if (tfall gt tstrobe) and (tfall le tdone + tclk / 2)
    meas tran level_i find v(cmp_i) at=$&tfall
    meas tran level_q find v(cmp_q) at=$&tfall
    let undecided = undecided + (abs(level_i - half) lt 0.4 * vhigh) + (abs(level_q - half) lt 0.4 * vhigh)

    * Trial record for the convergence plot. It is kept out of the "name = number"
    * form so that signoff never reads it as a figure.
    let trial = trial + 1
    let t_before = tfall - 100p
    meas tran trial_code_i find code_i_now at=$&tfall
    meas tran trial_code_q find code_q_now at=$&tfall
    meas tran trial_out_i find vbi at=$&t_before
    meas tran trial_out_q find vbq at=$&t_before
    let t_ns = tfall * 1e9
    let out_i_mv = trial_out_i * 1e3
    let out_q_mv = trial_out_q * 1e3
    echo "trial $&trial: t $&t_ns ns, code_i $&trial_code_i, code_q $&trial_code_q, out_i $&out_i_mv mV, out_q $&out_q_mv mV"
  end
  let edge = edge + 1
end

* trimmed offset over whole LO periods, from 40 ns after done to the end
let t_from = ceil((tdone + 40n) / tlo) * tlo
let t_to = floor(tstop / tlo - 0.5) * tlo
meas tran post_i avg vbi from=$&t_from to=$&t_to
meas tran post_q avg vbq from=$&t_from to=$&t_to
let offset_mv = max(abs(post_i), abs(post_q)) * 1e3

* final codes
let last = length(code_i_now) - 1
let code_i = code_i_now[last]
let code_q = code_q_now[last]
echo "trimmed codes: I $&code_i, Q $&code_q"
if reset_ok * cm_ok * (undecided eq 0)
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "search not trusted: reset state $&reset_ok, common modes $&cm_ok, undecided comparisons $&undecided"
end
echo "done_ns = $&done_ns"
echo "done_edge = $&done_edge"
.endc
.end
