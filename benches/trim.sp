trim: start-up, offset before and after the trim search, trim_sar through d_cosim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/downconverter.spice

.param flo=900e6
.param tclk={64/flo}
.param release=500n

* supply ramp
vdd vdd 0 pwl(0 0 100n {vdd})

* reference current: bandgap voltage across a kit resistor, copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1 l=368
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

* The trim clock has its rising edges half a period after the multiples of
* tclk, so the release at 500 ns falls 33 ns before an edge.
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

* The logic is supplied from the ramping vdd, so its outputs swing between
* the rails of that supply.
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
* An XSPICE device drops trtol to 1, which doubles the run time. The chain
* bench runs at the default of 7, and so does this one.
set xtrtol=7
save vdd trim_clk l_done l_search bbi_p bbi_n bbq_p bbq_n
+ xdut.xlo.lo_ip xdut.xlo.lo_in xdut.xlo.lo_qp xdut.xlo.lo_qn
+ l_code_i5 l_code_i4 l_code_i3 l_code_i2 l_code_i1 l_code_i0
+ l_code_q5 l_code_q4 l_code_q3 l_code_q2 l_code_q1 l_code_q0

* The print step is 40 points an LO period, for the start-up check below. A 25 ps
* step limit gave the same offsets and start-up as 10 ps at ss_cold in half the time.
let tlo = 1/900e6
let tclk = 64 * tlo
let tstep = tlo / 40
let tstop = 1008 * tlo
tran $&tstep $&tstop 0 25p

let vfinal = v(vdd)[length(v(vdd)) - 1]
let half = vfinal / 2
let release = 500n

let vbi = v(bbi_p) - v(bbi_n)
let vbq = v(bbq_p) - v(bbq_n)

* untrimmed offset, mid-scale with the half-step on
meas tran pre_i avg vbi from=400n to=500n
meas tran pre_q avg vbq from=400n to=500n
let offset_untrimmed_mv = max(abs(pre_i), abs(pre_q)) * 1e3

* A d_cosim that cannot load its model only warns and drives every output
* low, so the reset state is checked before the untrimmed offset is printed.
let code_i_now = 32*v(l_code_i5) + 16*v(l_code_i4) + 8*v(l_code_i3) + 4*v(l_code_i2) + 2*v(l_code_i1) + v(l_code_i0)
let code_q_now = 32*v(l_code_q5) + 16*v(l_code_q4) + 8*v(l_code_q3) + 4*v(l_code_q2) + 2*v(l_code_q1) + v(l_code_q0)
meas tran reset_i find code_i_now at=450n
meas tran reset_q find code_q_now at=450n
meas tran reset_search find v(l_search) at=450n
let reset_ok = (abs(reset_i - 32) lt 0.5) * (abs(reset_q - 32) lt 0.5) * (reset_search gt 0.5)

* search time and the clock edge that ends it
meas tran tdone when v(l_done)=0.5 rise=1
let done_ns = (tdone - release) * 1e9
let done_edge = 0
let edge = 1
while edge le 15
  meas tran tedge when v(trim_clk)=$&half rise=$&edge
  if (tedge gt release) and (tedge le tdone)
    let done_edge = done_edge + 1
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
if reset_ok
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
else
  echo "trim logic not at mid-scale with search high during reset"
end
echo "offset_mv = $&offset_mv"
echo "done_ns = $&done_ns"
echo "done_edge = $&done_edge"

* Start-up on the uniform grid, one LO period a window. A window is good when
* every gate passes above 90% and below 10% of vdd within it, and both output
* common modes average within 10 mV of their level from 400 to 500 ns.
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran cm_i avg v(bbi_p) from=400n to=500n
meas tran cm_j avg v(bbi_n) from=400n to=500n
meas tran cm_q avg v(bbq_p) from=400n to=500n
meas tran cm_r avg v(bbq_n) from=400n to=500n
let final_i = (cm_i + cm_j) / 2
let final_q = (cm_q + cm_r) / 2

* linearize starts a new plot, so the levels go along as variables
set t90 = "$&t90"
set final_i = "$&final_i"
set final_q = "$&final_q"
linearize vdd xdut.xlo.lo_ip xdut.xlo.lo_in xdut.xlo.lo_qp xdut.xlo.lo_qn bbi_p bbi_n bbq_p bbq_n
let n = length(time)
let w = 40
let count = vector(n) + 1
let t = time[w, n - 1]
let gates_good = vector(n - w) * 0 + 1
foreach gate xdut.xlo.lo_ip xdut.xlo.lo_in xdut.xlo.lo_qp xdut.xlo.lo_qn
  let high = avg(v($gate) gt 0.9 * v(vdd)) * count
  let low = avg(v($gate) lt 0.1 * v(vdd)) * count
  let gates_good = gates_good * ((high[w, n - 1] - high[0, n - 1 - w]) gt 0)
  let gates_good = gates_good * ((low[w, n - 1] - low[0, n - 1 - w]) gt 0)
end
let cmsum_i = avg((v(bbi_p) + v(bbi_n)) / 2) * count
let cmsum_q = avg((v(bbq_p) + v(bbq_n)) / 2) * count
let cm_good = abs((cmsum_i[w, n - 1] - cmsum_i[0, n - 1 - w]) / w - $final_i) lt 0.01
let cm_good = cm_good * (abs((cmsum_q[w, n - 1] - cmsum_q[0, n - 1 - w]) / w - $final_q) lt 0.01)
let checked = (t gt $t90) * (t le 500n)
let gates_bad = vecmax((1 - gates_good) * checked * t)
let cm_bad = vecmax((1 - cm_good) * checked * t)
let gates_ns = (max(gates_bad, $t90) - $t90) * 1e9
let cm_ns = (max(cm_bad, $t90) - $t90) * 1e9
let startup_ns = max(gates_ns, cm_ns)
echo "start-up: gates $&gates_ns ns, common modes $&cm_ns ns (levels $final_i V, $final_q V)"

echo "startup_ns = $&startup_ns"
.endc
.end
