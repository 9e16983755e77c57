trim: offset before and after the trim search, trim_sar through d_cosim
.include ../circuits/downconverter.spice

.param flo=900e6
.param tclk={64/flo}
.param release=1.4n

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

* Reset is released 300 ps after the trim clock's first rising edge, the worst
* phase, so the synchroniser loses almost a whole clock and done_ns is the
* longest search. The MSB is strobed at the fourth rising edge (214 ns), and the
* chain settles from its operating point well before that.
vclk trim_clk 0 pulse(0 {vdd} 1n 200p 200p {tclk/2-200p} {tclk})
vrst rst_n 0 pwl(0 0 {release-100p} 0 {release+100p} {vdd})

* trim logic
* The input threshold has no unknown band, because an unknown on a clock edge
* gives Verilog two posedges.
abridge_in [rst_n trim_clk cmp_i cmp_q rdy_i rdy_q] [d_rst_n d_clk d_cmp_i d_cmp_q d_rdy_i d_rdy_q] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asar [d_rst_n d_clk d_cmp_i d_cmp_q d_rdy_i d_rdy_q]
+ [d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_i5_b d_code_i4_b d_code_i3_b d_code_i2_b d_code_i1_b d_code_i0_b
+ d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0
+ d_code_q5_b d_code_q4_b d_code_q3_b d_code_q2_b d_code_q1_b d_code_q0_b
+ d_search d_search_b d_strobe d_done] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1p
abridge_out [d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_i5_b d_code_i4_b d_code_i3_b d_code_i2_b d_code_i1_b d_code_i0_b
+ d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0
+ d_code_q5_b d_code_q4_b d_code_q3_b d_code_q2_b d_code_q1_b d_code_q0_b
+ d_search d_search_b d_strobe d_done]
+ [l_code_i5 l_code_i4 l_code_i3 l_code_i2 l_code_i1 l_code_i0
+ l_code_i5_b l_code_i4_b l_code_i3_b l_code_i2_b l_code_i1_b l_code_i0_b
+ l_code_q5 l_code_q4 l_code_q3 l_code_q2 l_code_q1 l_code_q0
+ l_code_q5_b l_code_q4_b l_code_q3_b l_code_q2_b l_code_q1_b l_code_q0_b
+ l_search l_search_b l_strobe l_done] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

* output cells of the routed logic
* The flow drives the ports straight from the flops and inverters (no port
* buffers). The codes and search leave through 11 kohm, the rising-edge
* output resistance of the weakest of those cells (dfrtp_1 and inv_1 in the
* ss_n40C_1v60 Liberty, from the 20-80% slew against load), and the
* comparator clock through the 4.2 kohm of its and2_4. Both are the slow
* corner's figures, which give the slowest edges at the DAC switch gates and
* the comparator clocks.
.param rcode=11k
.param rstrobe=4.2k
.subckt logic_cell level out vdd rout=11k
bdrive drive 0 v = v(vdd) * v(level)
rdrive drive out {rout}
.ends logic_cell

xcell_i5 l_code_i5 code_i5 vdd logic_cell rout={rcode}
xcell_i4 l_code_i4 code_i4 vdd logic_cell rout={rcode}
xcell_i3 l_code_i3 code_i3 vdd logic_cell rout={rcode}
xcell_i2 l_code_i2 code_i2 vdd logic_cell rout={rcode}
xcell_i1 l_code_i1 code_i1 vdd logic_cell rout={rcode}
xcell_i0 l_code_i0 code_i0 vdd logic_cell rout={rcode}
xcell_i5_b l_code_i5_b code_i5_b vdd logic_cell rout={rcode}
xcell_i4_b l_code_i4_b code_i4_b vdd logic_cell rout={rcode}
xcell_i3_b l_code_i3_b code_i3_b vdd logic_cell rout={rcode}
xcell_i2_b l_code_i2_b code_i2_b vdd logic_cell rout={rcode}
xcell_i1_b l_code_i1_b code_i1_b vdd logic_cell rout={rcode}
xcell_i0_b l_code_i0_b code_i0_b vdd logic_cell rout={rcode}
xcell_q5 l_code_q5 code_q5 vdd logic_cell rout={rcode}
xcell_q4 l_code_q4 code_q4 vdd logic_cell rout={rcode}
xcell_q3 l_code_q3 code_q3 vdd logic_cell rout={rcode}
xcell_q2 l_code_q2 code_q2 vdd logic_cell rout={rcode}
xcell_q1 l_code_q1 code_q1 vdd logic_cell rout={rcode}
xcell_q0 l_code_q0 code_q0 vdd logic_cell rout={rcode}
xcell_q5_b l_code_q5_b code_q5_b vdd logic_cell rout={rcode}
xcell_q4_b l_code_q4_b code_q4_b vdd logic_cell rout={rcode}
xcell_q3_b l_code_q3_b code_q3_b vdd logic_cell rout={rcode}
xcell_q2_b l_code_q2_b code_q2_b vdd logic_cell rout={rcode}
xcell_q1_b l_code_q1_b code_q1_b vdd logic_cell rout={rcode}
xcell_q0_b l_code_q0_b code_q0_b vdd logic_cell rout={rcode}
xcell_search l_search search vdd logic_cell rout={rcode}
xcell_search_b l_search_b search_b vdd logic_cell rout={rcode}
xcell_strobe l_strobe strobe vdd logic_cell rout={rstrobe}

xdut lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n iref strobe
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_i5_b code_i4_b code_i3_b code_i2_b code_i1_b code_i0_b
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 code_q5_b code_q4_b code_q3_b code_q2_b code_q1_b code_q0_b
+ search search_b cmp_i cmp_q rdy_i rdy_q vdd 0 downconverter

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
cl_rdy_i rdy_i 0 2f
cl_rdy_q rdy_q 0 2f

.options klu

.control
set num_threads=1
* An XSPICE device drops trtol to 1, which doubles the run time. 14 gave the
* same offsets as 7 at tt and ss_cold (doc/accuracy.rst).
set xtrtol=14
save vdd trim_clk strobe l_done l_search bbi_p bbi_n bbq_p bbq_n cmp_i cmp_q rdy_i rdy_q xdut.vcm
+ l_code_i5 l_code_i4 l_code_i3 l_code_i2 l_code_i1 l_code_i0
+ l_code_q5 l_code_q4 l_code_q3 l_code_q2 l_code_q1 l_code_q0

* 606 LO periods: 40 ns after done at the falling edge after the 8th rising
* edge, then 24 whole periods
let tlo = 1/900e6
let tclk = 64 * tlo
let tstep = tlo / 40
let tstop = 606 * tlo
tran $&tstep $&tstop 0 25p

let vhigh = v(vdd)[0]
let half = vhigh / 2
let release = 1.4n

* The codes hold 32 with search high until the first strobe, so the untrimmed
* offset is read over the 90 LO periods before it. At ss_cold the outputs are
* then within 0.05 mV of their settled level.
let window_end = 192 * tlo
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
let rising = floor((tstop - 1.1n) / tclk) + 1
let edge = 1
while edge le rising
  meas tran tedge when v(trim_clk)=$&half rise=$&edge
  if (tedge gt release) and (tedge le tdone)
    let done_edge = done_edge + 1
  end
  let edge = edge + 1
end

* Each decision reaches the codes at its comparator's rdy, and the codes must
* not move between the strobe and that edge. Both comparators must also have
* decided, and so be at a rail, at the falling edge after the strobe, else a
* latch was left metastable.
let undecided = 0
let early = 0
let trial = 0
let strobes = 0
let edge = 1
while edge le rising
  meas tran tedge when v(trim_clk)=$&half rise=$&edge
  let t_high = tedge + 2n
  meas tran strobed find v(strobe) at=$&t_high
  if strobed gt half
    let t_from = tedge - 1n
    meas tran tstrobe when v(strobe)=$&half rise=1 td=$&t_from
    let trial = trial + 1
    let strobes = strobes + 1
    let t_before = tstrobe - 100p
    let tfall = tstrobe + tclk / 2
    meas tran trdy_i when v(rdy_i)=$&half rise=1 td=$&tstrobe
    meas tran trdy_q when v(rdy_q)=$&half rise=1 td=$&tstrobe
    let t_rdy_i = trdy_i - 50p
    let t_rdy_q = trdy_q - 50p
    meas tran held_i0 find code_i_now at=$&t_before
    meas tran held_q0 find code_q_now at=$&t_before
    meas tran held_i1 find code_i_now at=$&t_rdy_i
    meas tran held_q1 find code_q_now at=$&t_rdy_q
    let early = early + (abs(held_i1 - held_i0) gt 0.5) + (abs(held_q1 - held_q0) gt 0.5)
    let early = early + (trdy_i gt tfall) + (trdy_q gt tfall)
    meas tran level_i find v(cmp_i) at=$&tfall
    meas tran level_q find v(cmp_q) at=$&tfall
    let undecided = undecided + (abs(level_i - half) lt 0.4 * vhigh) + (abs(level_q - half) lt 0.4 * vhigh)

    * Trial record for the convergence plot. It is kept out of the "name = number"
    * form so that signoff never reads it as a figure.
    let t_read = tfall - 100p
    meas tran trial_code_i find code_i_now at=$&t_before
    meas tran trial_code_q find code_q_now at=$&t_before
    meas tran trial_out_i find vbi at=$&t_before
    meas tran trial_out_q find vbq at=$&t_before
    let t_ns = tstrobe * 1e9
    let rdy_i_ns = (trdy_i - tstrobe) * 1e9
    let rdy_q_ns = (trdy_q - tstrobe) * 1e9
    let out_i_mv = trial_out_i * 1e3
    let out_q_mv = trial_out_q * 1e3
    echo "trial $&trial: t $&t_ns ns, code_i $&trial_code_i, code_q $&trial_code_q, out_i $&out_i_mv mV, out_q $&out_q_mv mV, rdy_i $&rdy_i_ns ns, rdy_q $&rdy_q_ns ns"
  end
  let edge = edge + 1
end

* waveforms around the second strobe, for the datasheet's plot
meas tran tplot when v(strobe)=$&half rise=2
let plot_from = tplot - 2n
let plot_to = tplot + 8n
let first = floor(length(time) * (1 - mean(time gt plot_from)) + 0.5)
let last = floor(length(time) * (1 - mean(time gt plot_to)) + 0.5) - 1
let w_time = time[first,last]
let w_strobe = v(strobe)[first,last]
let w_cmp_i = v(cmp_i)[first,last]
let w_rdy_i = v(rdy_i)[first,last]
let w_code_i = code_i_now[first,last]
let w_out_i = vbi[first,last]
set tranplot = $curplot
setplot new
foreach name w_time w_strobe w_cmp_i w_rdy_i w_code_i w_out_i
  let $name = {$tranplot}.$name
end
setscale w_time
wrdata trim_strobe.txt w_strobe w_cmp_i w_rdy_i w_code_i w_out_i
setplot $tranplot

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
if reset_ok * cm_ok * (undecided eq 0) * (early eq 0) * (strobes eq 6)
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "search not trusted: reset state $&reset_ok, common modes $&cm_ok, undecided comparisons $&undecided, codes moved before rdy $&early, strobes $&strobes"
end
echo "done_ns = $&done_ns"
echo "done_edge = $&done_edge"

* differential outputs for the trial residuals (measure.trial_residual)
set wr_singlescale
set wr_vecnames
wrdata trim_outputs.dat vbi vbq
rusage all
.endc
.end
