threshold: decision threshold and delay of each comparator, by bisection
* Included after the corner's header and netlist by model/run.py.

.param tclk={64/900e6}

vdd vdd 0 {vdd}

* output common mode from the bias block at the corner
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm vdd vdd vdd vdd vdd 0 bias

* closed-loop output of one amplifier
.include ../../benches/tia_output.spice

* specified baseband load and the top level's wire load on each output
.subckt baseband_load out_p out_n
cl_p out_p 0 2p
cl_n out_n 0 2p
rl out_p out_n 20k
cw_p out_p 0 8f
cw_n out_n 0 8f
.ends baseband_load

* differential input of each comparator, at the amplifier's Thevenin source
vdi di 0 0
vdq dq 0 0
xout_i inp_i inn_i vcm di tia_output
xout_q inp_q inn_q vcm dq tia_output
xload_i inp_i inn_i baseband_load
xload_q inp_q inn_q baseband_load

* one strobe of the trim clock through a gate-like source resistance
vck ck 0 pulse(0 {vdd} 5n 200p 200p {tclk/2-200p} {tclk})
rck ck clk 1k

xcmp_i inp_i inn_i clk out_i rdy_i vdd 0 comparator
xcmp_q inp_q inn_q clk out_q rdy_q vdd 0 comparator

* Every run starts with both latches holding a low output. The latch is bistable while
* the clock is low, and without this the operating point picks a state that differs
* between corners, so the delay below could miss its rising edge.
.nodeset v(xcmp_i.q)=0 v(xcmp_i.qb)=1.5 v(xcmp_q.q)=0 v(xcmp_q.qb)=1.5

* load: one logic gate input on each output and each ready flag
xln_i outb_i out_i 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_i outb_i out_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_q outb_q out_q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_q outb_q out_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn_i rdyb_i rdy_i 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlrp_i rdyb_i rdy_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn_q rdyb_q rdy_q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlrp_q rdyb_q rdy_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save clk out_i out_q rdy_i rdy_q vdd
let tread = 40n

* The threshold lies within +-16 mV for any sample (2 mV sigma). Fourteen halvings
* leave 2 uV.
set low_i = -16m
set high_i = 16m
set low_q = -16m
set high_q = 16m
set raised_i = 0
set lowered_i = 0
set raised_q = 0
set lowered_q = 0
repeat 14
  let mid_i = ($low_i + $high_i) / 2
  let mid_q = ($low_q + $high_q) / 2
  alter vdi dc = $&mid_i
  alter vdq dc = $&mid_q
  tran 20p $&tread
  let half = v(vdd)[0] / 2
  meas tran level_i find v(out_i) at=$&tread
  meas tran level_q find v(out_q) at=$&tread
  if level_i gt half
    set high_i = $&mid_i
    let count = $lowered_i + 1
    set lowered_i = $&count
  else
    set low_i = $&mid_i
    let count = $raised_i + 1
    set raised_i = $&count
  end
  if level_q gt half
    set high_q = $&mid_q
    let count = $lowered_q + 1
    set lowered_q = $&count
  else
    set low_q = $&mid_q
    let count = $raised_q + 1
    set raised_q = $&count
  end
end

* A search that never moved one of its bounds ended on the other, so the threshold lies
* outside the interval and no figure is given.
let inside = $raised_i * $lowered_i * $raised_q * $lowered_q
if inside = 0
  echo "threshold search: I raised its lower bound $raised_i times and lowered its upper bound $lowered_i times, Q $raised_q and $lowered_q times"
  echo "error: a threshold lies outside +-16 mV"
else
  let threshold_i_mv = 1e3 * ($low_i + $high_i) / 2
  let threshold_q_mv = 1e3 * ($low_q + $high_q) / 2
  echo "threshold_i_mv = $&threshold_i_mv"
  echo "threshold_q_mv = $&threshold_q_mv"

  * clock-to-output delay at 2 mV above the threshold, output rising from the reset
  * state, and clock to ready at the same decision
  let over_i = $low_i + 2m
  let over_q = $low_q + 2m
  alter vdi dc = $&over_i
  alter vdq dc = $&over_q
  tran 20p $&tread
  let half = v(vdd)[0] / 2
  meas tran delay_i trig v(clk) val=$&half rise=1 targ v(out_i) val=$&half rise=1
  meas tran delay_q trig v(clk) val=$&half rise=1 targ v(out_q) val=$&half rise=1
  meas tran ready_i trig v(clk) val=$&half rise=1 targ v(rdy_i) val=$&half rise=1
  meas tran ready_q trig v(clk) val=$&half rise=1 targ v(rdy_q) val=$&half rise=1
  let cmp_delay_ns = 1e9 * max(delay_i, delay_q)
  let rdy_delay_ns = 1e9 * max(ready_i, ready_q)
  echo "cmp_delay_ns = $&cmp_delay_ns"
  echo "rdy_delay_ns = $&rdy_delay_ns"
end
.endc
.end
