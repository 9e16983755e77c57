startup: limiters and amplifiers from the supply ramp, LO on, RF terminated
.include ../circuits/downconverter.spice

.param flo=900e6

* supply ramp
vdd vdd 0 pwl(0 0 100n {vdd})

* Reference current as the chip makes it: the bandgap voltage across a kit resistor
* (120 kohm), mirrored into the pin by kit PMOS on the ramping supply. The bandgap is
* taken to follow vdd 0.3 V below it until it reaches 1.2 V (at vdd = 1.5 V), and the
* pin gets current only once the mirror has turned on and has headroom. The sink below
* stands for the bandgap's output branch and gives out as its node nears ground.
* The mirror is lvt, so that its diode leaves the sink headroom at 1.62 V and -40 C. It
* copies the resistor current to +1.7% at tt, -0.4% at ss_cold and +3.8% at ff_hot.
bbg bg 0 v = min(1.2, max(0, v(vdd) - 0.3))
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
bsink ref_p 0 i = i(vsense) * (1 - exp(-max(v(ref_p), 0) / 0.05))
xref_diode ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_mirror ref_out ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
viref ref_out iref 0

* LO: 0.6 V peak differential, 25 ohm each leg, running from the start
vlo_p lo_src_p 0 sin(0 0.3 {flo})
vlo_n lo_src_n 0 sin(0 -0.3 {flo})
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* RF port terminated, floating
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* trim logic in reset: mid-scale with the half-step on, comparators idle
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

* logic inputs
cl_cmp_i cmp_i 0 2f
cl_cmp_q cmp_q 0 2f

* trtol=14 gave the start-up of trtol=7 within 0.1 ns at tt and ss_cold
* (doc/accuracy.rst).
.options klu trtol=14

.control
set num_threads=1
save vdd bbi_p bbi_n bbq_p bbq_n viref#branch
+ xdut.xlo.lo_ip xdut.xlo.lo_in xdut.xlo.lo_qp xdut.xlo.lo_qn

* The print step is 40 points an LO period, for the window check below.
let tlo = 1/900e6
let tstep = tlo / 40
tran $&tstep 500n 0 25p

let vfinal = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran cm_i avg v(bbi_p) from=400n to=500n
meas tran cm_j avg v(bbi_n) from=400n to=500n
meas tran cm_q avg v(bbq_p) from=400n to=500n
meas tran cm_r avg v(bbq_n) from=400n to=500n
meas tran iref_avg avg i(viref) from=400n to=500n
let iref_ua = 1e6 * iref_avg
echo "iref_ua = $&iref_ua"
let final_i = (cm_i + cm_j) / 2
let final_q = (cm_q + cm_r) / 2

* linearize starts a new plot, so the levels go along as variables
set t90 = "$&t90"
set final_i = "$&final_i"
set final_q = "$&final_q"

* One LO period a window. A window is good when every gate passes above 90% and
* below 10% of vdd within it, and both output common modes average within 10 mV
* of their level from 400 to 500 ns. Start-up ends with the last bad window.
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
rusage all
.endc
.end
