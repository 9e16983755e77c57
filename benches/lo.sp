lo: LO path from the bench source to the switch gates
.include ../circuits/lo_core.spice

vsup vdd 0 {vdd}

* LO, 0.6 V peak differential through 25 ohm a leg
vlo_p src_p 0 sin(0 0.3 900meg)
vlo_n src_n 0 sin(0 -0.3 900meg)
rlo_p src_p lo_p 25
rlo_n src_n lo_n 25

* RF source impedance, source off
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* TIA inputs
vcm cm 0 0.55
cbbi bbi_p bbi_n 30p
rbbi_p bbi_p cm 600
rbbi_n bbi_n cm 600
cbbq bbq_p bbq_n 30p
rbbq_p bbq_p cm 600
rbbq_n bbq_n cm 600

xlo lo_p lo_n rf_p rf_n bbi_p bbi_n bbq_p bbq_n vdd 0 lo_core

.control
save vdd i(vsup) xlo.lo_ip xlo.lo_qp xlo.lo_in xlo.lo_qn

* 8 periods to settle, then 10 periods recorded
tran 1p 22.2222222n 8.8888889n 2p
linearize vdd i(vsup) xlo.lo_ip xlo.lo_qp xlo.lo_in xlo.lo_qn

* gate waveforms for the model's mixer fit
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gates.dat v(xlo.lo_ip) v(xlo.lo_qp) v(xlo.lo_in) v(xlo.lo_qn)

let period = 1/900e6
let n = length(time)
let half = mean(v(vdd))/2
let step = time[1] - time[0]
let before = time[0,n-2]

* Crossings of vdd/2, interpolated, and each edge's mean phase over the record.
* Every phase is turned back by its nominal lag (ip 0, qp 90, in 180, qn 270 degrees),
* so all four agree when the LO is ideal.
let lag = 0
let low = -1e3
let high = 1e3
let duty_error = 0
foreach phase ip qp in qn
  let s = v(xlo.lo_{$phase}) - half
  let a = s[0,n-2]
  let b = s[1,n-1]
  let up = (a lt 0) * (b ge 0)
  let down = (a ge 0) * (b lt 0)
  let crossing = before - step * a / (b - a + 1 - up - down)
  let angle = 2 * pi * crossing / period - lag
  let rise_{$phase} = mean(up * cos(angle)) + j(mean(up * sin(angle)))
  let fall_{$phase} = mean(down * cos(angle)) + j(mean(down * sin(angle)))
  let duty_{$phase} = 100 * mean(s gt 0)
  let duty_error = max(duty_error, abs(duty_{$phase} - 50))
  let low = max(low, vecmin(v(xlo.lo_{$phase})))
  let high = min(high, vecmax(v(xlo.lo_{$phase})))
  let lag = lag + pi / 2
end

* Each gate's phase is the centre of its high pulse, the mean of its rising edge and
* its falling edge less half a period, so duty error is reported apart from phase.
foreach phase ip qp in qn
  let centre_{$phase} = rise_{$phase} / abs(rise_{$phase}) - fall_{$phase} / abs(fall_{$phase})
end
let worst = abs(ph(centre_qp / centre_ip))
let worst = max(worst, abs(ph(centre_in / centre_ip)))
let worst = max(worst, abs(ph(centre_qn / centre_ip)))
let worst = max(worst, abs(ph(centre_in / centre_qp)))
let worst = max(worst, abs(ph(centre_qn / centre_qp)))
let worst = max(worst, abs(ph(centre_qn / centre_in)))
let worst = 180 / pi * worst

* mixer view, each differential pair of gates as one LO
let phase_i = centre_ip / abs(centre_ip) + centre_in / abs(centre_in)
let phase_q = centre_qp / abs(centre_qp) + centre_qn / abs(centre_qn)
let iq_error = 180 / pi * abs(ph(phase_q / phase_i))

* time with both gates of a mixer side high, and with an I and a Q gate high (25% when ideal)
let high_ip = v(xlo.lo_ip) gt half
let high_qp = v(xlo.lo_qp) gt half
let high_in = v(xlo.lo_in) gt half
let high_qn = v(xlo.lo_qn) gt half
let overlap = 100 * max(mean(high_ip * high_in), mean(high_qp * high_qn))
let quadrature = max(abs(100 * mean(high_ip * high_qp) - 25), abs(100 * mean(high_qp * high_in) - 25))
let quadrature = max(quadrature, max(abs(100 * mean(high_in * high_qn) - 25), abs(100 * mean(high_qn * high_ip) - 25)))
let supply = -1000 * mean(i(vsup))

echo "gate_phase_error_deg = $&worst"
echo "iq_phase_error_deg = $&iq_error"
echo "duty_error_pct = $&duty_error"
echo "overlap_pct = $&overlap"
echo "quadrature_overlap_error_pct = $&quadrature"
echo "lo_supply_ma = $&supply"
echo "gate_low_v = $&low"
echo "gate_high_v = $&high"
.endc
.end
