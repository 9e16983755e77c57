balanced-iq comparator: decision delay and sign of small inputs
.include ../circuits/comparator.spice

.param tclk={64/900e6}
.param vcm=0.55

vdd vdd 0 {vdd}

* clock with the trim clock period, through a gate-like source resistance
vck ck 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rck ck clk 1k

* Differential input steps at each falling edge, settled long before the next
* strobe. Decisions: -20 (start), +2, -2, +1, -1, +5, -5, +10, -10, +20, -20 mV.
vip inp 0 pwl(0 {vcm-0.010}
+ {1.0*tclk} {vcm-0.010} {1.0*tclk+1n} {vcm+0.001}
+ {2.0*tclk} {vcm+0.001} {2.0*tclk+1n} {vcm-0.001}
+ {3.0*tclk} {vcm-0.001} {3.0*tclk+1n} {vcm+0.0005}
+ {4.0*tclk} {vcm+0.0005} {4.0*tclk+1n} {vcm-0.0005}
+ {5.0*tclk} {vcm-0.0005} {5.0*tclk+1n} {vcm+0.0025}
+ {6.0*tclk} {vcm+0.0025} {6.0*tclk+1n} {vcm-0.0025}
+ {7.0*tclk} {vcm-0.0025} {7.0*tclk+1n} {vcm+0.005}
+ {8.0*tclk} {vcm+0.005} {8.0*tclk+1n} {vcm-0.005}
+ {9.0*tclk} {vcm-0.005} {9.0*tclk+1n} {vcm+0.010}
+ {10.0*tclk} {vcm+0.010} {10.0*tclk+1n} {vcm-0.010})
bin inn 0 v = {2*vcm} - v(inp)

xdut inp inn clk out vdd 0 comparator

* load: one logic gate input
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(inp) v(inn) i(vdd)
let tclk = 64/900e6
let tstop = 11 * tclk
tran 50p $&tstop
let half = v(vdd)[0] / 2

* sign after each strobe, read just before the next falling edge
let ncorrect = 0
let k = 1
foreach sign 1 -1 1 -1 1 -1 1 -1 1 -1
  let tread = (k + 1) * tclk - 1n
  meas tran level find v(out) at=$&tread
  if ((level gt half) eq ($sign gt 0))
    let ncorrect = ncorrect + 1
  end
  let k = k + 1
end

* delay at 2 mV overdrive, both polarities
let t1 = 1.5 * tclk
let t2 = 2.5 * tclk
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=$&t1
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1 td=$&t2
let cmp_delay_ns = max(delay_rise, delay_fall) * 1e9
let cmp_correct = ncorrect

* average supply current over the whole strobed record
let tfrom = tclk / 2
let tto = 10.5 * tclk
meas tran iavg avg i(vdd) from=$&tfrom to=$&tto
let cmp_supply_ua = -iavg * 1e6

echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_correct = $&cmp_correct"
echo "cmp_supply_ua = $&cmp_supply_ua"
.endc
.end
