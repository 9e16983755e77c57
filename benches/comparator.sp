balanced-iq comparator: decision delay, ready flag and sign of small inputs, driven by the amplifier
.include ../circuits/comparator.spice
.include ../circuits/bias.spice

.param tclk={64/900e6}

vdd vdd 0 {vdd}

* output common mode from the bias block at the corner, on a supply of its own so that
* i(vdd) is the comparator's
vdd_bias vdd_bias 0 {vdd}
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias 0 bias

* closed-loop output of one amplifier
.include tia_output.spice

* Differential input at the amplifier's source, stepped at each falling edge, settled
* long before the next strobe. Decisions: -20 (start), +2, -2, +1, -1, +5, -5, +10,
* -10, +20, -20 mV.
vdi di 0 pwl(0 -20m
+ {1.0*tclk} -20m {1.0*tclk+1n} 2m
+ {2.0*tclk} 2m {2.0*tclk+1n} -2m
+ {3.0*tclk} -2m {3.0*tclk+1n} 1m
+ {4.0*tclk} 1m {4.0*tclk+1n} -1m
+ {5.0*tclk} -1m {5.0*tclk+1n} 5m
+ {6.0*tclk} 5m {6.0*tclk+1n} -5m
+ {7.0*tclk} -5m {7.0*tclk+1n} 10m
+ {8.0*tclk} 10m {8.0*tclk+1n} -10m
+ {9.0*tclk} -10m {9.0*tclk+1n} 20m
+ {10.0*tclk} 20m {10.0*tclk+1n} -20m)
xsource inp inn vcm di tia_output

* specified baseband load and the top level's wire load
cl_p inp 0 2p
cl_n inn 0 2p
rl inp inn 20k
cw_p inp 0 8f
cw_n inn 0 8f

* clock with the trim clock period, through a gate-like source resistance
vck ck 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rck ck clk 1k

xdut inp inn clk out rdy vdd 0 comparator

* load: one logic gate input on the output and on the ready flag
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyb rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlrp rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(rdy) v(inp) v(inn) v(vcm) i(vdd)
let tclk = 64/900e6
let tstop = 11 * tclk
tran 50p $&tstop
let vhigh = v(vdd)[0]
let half = vhigh / 2

* Sign after each strobe, read just before the next falling edge. Each decision flips
* the output, which has settled once it is within 10% of the supply of its rail. The
* trim logic takes out at the rising edge of rdy, so rdy must cross half the supply
* after that.
let ncorrect = 0
let lag = 1
let k = 1
foreach sign 1 -1 1 -1 1 -1 1 -1 1 -1
  let tread = (k + 1) * tclk - 1n
  meas tran level find v(out) at=$&tread
  if ((level gt half) eq ($sign gt 0))
    let ncorrect = ncorrect + 1
  end
  let tstrobe = (k + 0.5) * tclk
  if $sign gt 0
    let settled = 0.9 * vhigh
    meas tran out_settled when v(out)=$&settled rise=1 td=$&tstrobe
  else
    let settled = 0.1 * vhigh
    meas tran out_settled when v(out)=$&settled fall=1 td=$&tstrobe
  end
  meas tran ready when v(rdy)=$&half rise=1 td=$&tstrobe
  let lag = min(lag, ready - out_settled)
  let k = k + 1
end

* delay at 2 mV overdrive, both polarities
let t1 = 1.5 * tclk
let t2 = 2.5 * tclk
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=$&t1
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1 td=$&t2
meas tran ready_rise trig v(clk) val=$&half rise=2 targ v(rdy) val=$&half rise=1 td=$&t1
meas tran ready_fall trig v(clk) val=$&half rise=3 targ v(rdy) val=$&half rise=1 td=$&t2
let cmp_delay_ns = max(delay_rise, delay_fall) * 1e9
let cmp_rdy_delay_ns = max(ready_rise, ready_fall) * 1e9
let cmp_rdy_lag_ns = lag * 1e9
let cmp_correct = ncorrect

* largest common-mode kick at the inputs
let cmp_kick_mv = 1e3 * vecmax(abs((v(inp) + v(inn)) / 2 - v(vcm)))

* average supply current over the whole strobed record
let tfrom = tclk / 2
let tto = 10.5 * tclk
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let cmp_supply_ua = -iavg * 1e6

echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_rdy_delay_ns = $&cmp_rdy_delay_ns"
echo "cmp_rdy_lag_ns = $&cmp_rdy_lag_ns"
echo "cmp_correct = $&cmp_correct"
echo "cmp_kick_mv = $&cmp_kick_mv"
echo "cmp_supply_ua = $&cmp_supply_ua"
rusage all
.endc
.end
