regeneration: decision aperture and regeneration time constant of the comparator
* Included after the corner's header and netlist by model/run.py.

.param tclk={64/900e6}
.param vcm=0.55
.param tstrobe=0.5n

vdd vdd 0 {vdd}

* one strobe of the trim clock through a gate-like source resistance
vck ck 0 pulse(0 {vdd} {tstrobe} 200p 200p {tclk/2-200p} {tclk})
rck ck clk 1k

* Comparator a sees vth + vdi and b sees vth - vdi. vdi turns over at the time
* that vswitch gives in volts, which stays at 1 (never) unless altered.
vth th 0 0
vdi di 0 0
vswitch switch 0 1
bda da 0 v = v(th) + v(di) * tanh((v(switch) - time) / 2p)
bdb db 0 v = v(th) - v(di) * tanh((v(switch) - time) / 2p)
bip_a inp_a 0 v = {vcm} + v(da) / 2
bin_a inn_a 0 v = {vcm} - v(da) / 2
bip_b inp_b 0 v = {vcm} + v(db) / 2
bin_b inn_b 0 v = {vcm} - v(db) / 2

xcmp_a inp_a inn_a clk out_a rdy_a vdd 0 comparator
xcmp_b inp_b inn_b clk out_b rdy_b vdd 0 comparator

* load: one logic gate input each
xln_a outb_a out_a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_a outb_a out_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_b outb_b out_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_b outb_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Both latches start from a low decision. Left to the operating point, the
* latch state differed from run to run and moved the threshold by microvolts.
.ic v(xcmp_a.q)=0 v(xcmp_a.qb)={vdd} v(xcmp_b.q)=0 v(xcmp_b.qb)={vdd}

.control
set num_threads=1
save clk out_a rdy_a rdy_b vdd
let tstrobe = 0.5n
let tdecide = 5n
let tslow = 8.5n

* aperture: +1 mV on a turned to -1 mV at a bisected time after the strobe,
* which a decision for +1 mV places after the middle of the aperture
alter vdi dc = 1m
set early = 0
set late = 2.5n
set moves_early = 0
set moves_late = 0
repeat 8
  let mid = ($early + $late) / 2
  let at = tstrobe + mid
  alter vswitch dc = $&at
  tran 20p $&tdecide
  let half = v(vdd)[0] / 2
  meas tran strobe_at when v(clk)=$&half rise=1
  meas tran level_a find v(out_a) at=$&tdecide
  if level_a gt half
    set late = $&mid
    let moves = $moves_late + 1
    set moves_late = $&moves
  else
    set early = $&mid
    let moves = $moves_early + 1
    set moves_early = $&moves
  end
end
let reversal_ns = 1e9 * (($early + $late) / 2 + tstrobe - strobe_at)

* A bisection that never moved one of its ends ended on the other, outside the
* range it searched, and gives no figure.
let inside = $moves_early * $moves_late
if inside = 0
  echo "error: the comparator's reversal time lies outside 0 to 2.5 ns"
else
  echo "reversal_ns = $&reversal_ns"
end

* threshold of a by bisection over +-8 uV, to 31 nV
alter vswitch dc = 1
alter vdi dc = 0
set low = -8u
set high = 8u
set moves_low = 0
set moves_high = 0
repeat 9
  let mid = ($low + $high) / 2
  alter vth dc = $&mid
  tran 20p $&tslow
  let half = v(vdd)[0] / 2
  meas tran level_a find v(out_a) at=$&tslow
  if level_a gt half
    set high = $&mid
    let moves = $moves_high + 1
    set moves_high = $&moves
  else
    set low = $&mid
    let moves = $moves_low + 1
    set moves_low = $&moves
  end
end
let threshold = ($low + $high) / 2
alter vth dc = $&threshold
let microvolts = 1e6 * threshold
set regeneration_threshold_uv = $&microvolts
echo "regeneration_threshold_uv = $regeneration_threshold_uv"

* clk to rdy at a few microvolts either side of the threshold, fitted against ln
* Sums and results go in variables, because vectors stay behind in each run's plot.
set count = 0
set sum_x = 0
set sum_y = 0
set sum_xx = 0
set sum_xy = 0
foreach input 1u 2u 5u 10u
  alter vdi dc = $input
  tran 10p $&tslow
  let half = v(vdd)[0] / 2
  meas tran rdy_above trig v(clk) val=$&half rise=1 targ v(rdy_a) val=$&half rise=1
  meas tran rdy_below trig v(clk) val=$&half rise=1 targ v(rdy_b) val=$&half rise=1
  meas tran out_above trig v(clk) val=$&half rise=1 targ v(out_a) val=$&half rise=1
  let x = ln($input)
  let y = 1e9 * (rdy_above + rdy_below) / 2
  let sum = $count + 1
  set count = $&sum
  let sum = $sum_x + x
  set sum_x = $&sum
  let sum = $sum_y + y
  set sum_y = $&sum
  let sum = $sum_xx + x * x
  set sum_xx = $&sum
  let sum = $sum_xy + x * y
  set sum_xy = $&sum
  let above_ns = 1e9 * rdy_above
  let below_ns = 1e9 * rdy_below
  let margin_ns = 1e9 * (rdy_above - out_above)
  echo "decision at $input: rdy $&above_ns ns above, $&below_ns ns below, out $&margin_ns ns ahead of rdy"
  if $count eq 1
    set decision_1uv_ns = $&y
    set rdy_after_out_ns = $&margin_ns
  end
end
let regeneration_tau_ps = -1e3 * ($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)

* With the threshold outside the bisection's range the times above do not
* straddle it, so no figure is given.
let inside = $moves_low * $moves_high
if inside = 0
  echo "error: the comparator's threshold lies outside +-8 uV"
else
  echo "regeneration_tau_ps = $&regeneration_tau_ps"
  echo "decision_1uv_ns = $decision_1uv_ns"
  echo "rdy_after_out_ns = $rdy_after_out_ns"
end
rusage all
.endc
.end
