threshold: decision threshold and delay of each comparator, by bisection
* Included after the corner's header and netlist by model/run.py.

.param tclk={64/900e6}
.param vcm=0.55

vdd vdd 0 {vdd}

* one strobe of the trim clock through a gate-like source resistance
vck ck 0 pulse(0 {vdd} 5n 200p 200p {tclk/2-200p} {tclk})
rck ck clk 1k

* differential input of each comparator about vcm
vdi di 0 0
vdq dq 0 0
bip_i inp_i 0 v = {vcm} + v(di) / 2
bin_i inn_i 0 v = {vcm} - v(di) / 2
bip_q inp_q 0 v = {vcm} + v(dq) / 2
bin_q inn_q 0 v = {vcm} - v(dq) / 2

xcmp_i inp_i inn_i clk out_i vdd 0 comparator
xcmp_q inp_q inn_q clk out_q vdd 0 comparator

* load: one logic gate input each
xln_i outb_i out_i 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_i outb_i out_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_q outb_q out_q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_q outb_q out_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save clk out_i out_q vdd
let tread = 40n

* The threshold lies within +-16 mV for any sample (2 mV sigma). Fourteen halvings
* leave 2 uV.
set low_i = -16m
set high_i = 16m
set low_q = -16m
set high_q = 16m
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
  else
    set low_i = $&mid_i
  end
  if level_q gt half
    set high_q = $&mid_q
  else
    set low_q = $&mid_q
  end
end
let threshold_i_mv = 1e3 * ($low_i + $high_i) / 2
let threshold_q_mv = 1e3 * ($low_q + $high_q) / 2
echo "threshold_i_mv = $&threshold_i_mv"
echo "threshold_q_mv = $&threshold_q_mv"

* clock-to-output delay at 2 mV above the threshold, output rising from the reset state
let over_i = $low_i + 2m
let over_q = $low_q + 2m
alter vdi dc = $&over_i
alter vdq dc = $&over_q
tran 20p $&tread
let half = v(vdd)[0] / 2
meas tran delay_i trig v(clk) val=$&half rise=1 targ v(out_i) val=$&half rise=1
meas tran delay_q trig v(clk) val=$&half rise=1 targ v(out_q) val=$&half rise=1
let cmp_delay_ns = 1e9 * max(delay_i, delay_q)
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end
