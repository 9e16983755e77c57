loop: amplifier loop gains and closed-loop bandwidth, switches frozen
.include ../circuits/mixer.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.include ../circuits/comparator.spice

* Each amplifier is built from the two halves of the tia cell so that its loops can be
* cut, the differential one at the input gates and the common-mode one at the sense
* node. Tian's method (series voltage probe, shunt current probe) keeps the loading of
* both sides. Every probe is zero outside its own run.

vdd vdd 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd 0 bias

* RF source, floating 50 ohm
vrf_p rf_src_p rf_mid dc 0 ac 0
vrf_n rf_mid rf_src_n dc 0 ac 0
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25
rrf_mid rf_mid 0 10meg

* LO frozen by DC gate voltages
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 {vdd}
vlo_qn lo_qn 0 0
xmix_i rf_p rf_n lo_ip lo_in mi_p mi_n 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn mq_p mq_n 0 mixer

* I amplifier with its probes
xamp_i gp_i gn_i bbi_p bbi_n cma_i vcm ib_tia_i vdd 0 tia_amplifier
xfb_i mi_p mi_n bbi_p bbi_n cmf_i 0 tia_feedback
vtp_i gp_i mi_p dc 0 ac 0
vtn_i gn_i mi_n dc 0 ac 0
itp_i 0 gp_i dc 0 ac 0
itn_i 0 gn_i dc 0 ac 0
vtc_i cma_i cmf_i dc 0 ac 0
itc_i 0 cma_i dc 0 ac 0

* Q amplifier with its probes
xamp_q gp_q gn_q bbq_p bbq_n cma_q vcm ib_tia_q vdd 0 tia_amplifier
xfb_q mq_p mq_n bbq_p bbq_n cmf_q 0 tia_feedback
vtp_q gp_q mq_p dc 0 ac 0
vtn_q gn_q mq_n dc 0 ac 0
itp_q 0 gp_q dc 0 ac 0
itn_q 0 gn_q dc 0 ac 0
vtc_q cma_q cmf_q dc 0 ac 0
itc_q 0 cma_q dc 0 ac 0

* both DACs at code 32 with the half-step on
vsearch search 0 {vdd}
xdac_i vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd search 0 mi_p mi_n ib_dac_i vdd 0 trim_dac
xdac_q vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd search 0 mq_p mq_n ib_dac_q vdd 0 trim_dac

* Both comparators on the outputs, as in the top level, with their clock high and their
* latches decided. The search holds them so for half of every trial, and it loads the
* outputs more than the reset state that the receiver sees: pm_diff_deg at ff_hot is
* 57.68 deg with the clock high and 58.70 deg with it low.
vclk clk 0 {vdd}
xcmp_i bbi_p bbi_n clk cmp_i rdy_i vdd 0 comparator
xcmp_q bbq_p bbq_n clk cmp_q rdy_q vdd 0 comparator

* With the clock high the operating point can also land on the latch's metastable point
* (it did at tt). The chokes hold each core in the state of the -5 mV input (op high, on
* low). They carry no current there and are open over the whole sweep.
lhold_op_i xcmp_i.op vdd 1
lhold_on_i xcmp_i.on 0 1
lhold_op_q xcmp_q.op vdd 1
lhold_on_q xcmp_q.on 0 1

* baseband load, from none to the specified maximum
cl_bbi_p bbi_p 0 1f
cl_bbi_n bbi_n 0 1f
cl_bbq_p bbq_p 0 1f
cl_bbq_n bbq_n 0 1f
rl_bbi bbi_p bbi_n 1e12
rl_bbq bbq_p bbq_n 1e12

* estimated wire loads of the top level
cw_mi_p mi_p 0 12f
cw_mi_n mi_n 0 12f
cw_mq_p mq_p 0 12f
cw_mq_n mq_n 0 12f
cw_bbi_p bbi_p 0 8f
cw_bbi_n bbi_n 0 8f
cw_bbq_p bbq_p 0 8f
cw_bbq_n bbq_n 0 8f
cw_vcm vcm 0 20f
cw_clk clk 0 15f

.option klu

.control
set pm_diff = 1000
set pm_cm = 1000
set pm_diff_run = 1000
set pm_cm_run = 1000
set pm_diff_off = 1000
set pm_cm_off = 1000
set pm_diff_max = 1000
set bw_min = 1e12
set gm_min = 1000
op
let vh = v(vdd)
set high = $&vh

* Both latches must have decided, else the margins are those of a metastable load.
let split_i = v(xcmp_i.setb) - v(xcmp_i.resetb)
let split_q = v(xcmp_q.setb) - v(xcmp_q.resetb)
let decided = (split_i gt vh / 2) * (split_q gt vh / 2)
set decided = $&decided
set split_i = $&split_i
set split_q = $&split_q

* states: (ip,qp) (ip,qn) (in,qp) (in,qn), then every switch off
foreach state 0 1 2 3 4
  if $state = 0
    alter vlo_ip = $high
    alter vlo_in = 0
    alter vlo_qp = $high
    alter vlo_qn = 0
  end
  if $state = 1
    alter vlo_qp = 0
    alter vlo_qn = $high
  end
  if $state = 2
    alter vlo_ip = 0
    alter vlo_in = $high
    alter vlo_qp = $high
    alter vlo_qn = 0
  end
  if $state = 3
    alter vlo_qp = 0
    alter vlo_qn = $high
  end
  if $state = 4
    alter vlo_ip = 0
    alter vlo_in = 0
    alter vlo_qp = 0
    alter vlo_qn = 0
  end

  foreach load 0 1
    if $load = 0
      set cl = 1f
      set rl = 1e12
    else
      set cl = 2p
      set rl = 20k
    end
    foreach node bbi_p bbi_n bbq_p bbq_n
      alter cl_$node = $cl
    end
    alter rl_bbi = $rl
    alter rl_bbq = $rl

    foreach ch i q
      * 0: differential loop, 1: common-mode loop
      foreach kind 0 1

        * voltage probe, then current probe
        if $kind = 0
          alter vtp_$ch ac = 1
          alter vtn_$ch ac = -1
        else
          alter vtc_$ch ac = 1
        end
        ac dec 20 100k 2g
        if $kind = 0
          let vb = (v(gp_$ch) - v(gn_$ch)) / 2
          let is = (i(vtp_$ch) - i(vtn_$ch)) / 2
          alter vtp_$ch ac = 0
          alter vtn_$ch ac = 0
          alter itp_$ch ac = 1
          alter itn_$ch ac = -1
        else
          let vb = v(cma_$ch)
          let is = i(vtc_$ch)
          alter vtc_$ch ac = 0
          alter itc_$ch ac = 1
        end
        set first = $curplot
        ac dec 20 100k 2g
        if $kind = 0
          let vb = (v(gp_$ch) - v(gn_$ch)) / 2
          let is = (i(vtp_$ch) - i(vtn_$ch)) / 2
          alter itp_$ch ac = 0
          alter itn_$ch ac = 0
        else
          let vb = v(cma_$ch)
          let is = i(vtc_$ch)
          alter itc_$ch ac = 0
        end

        * Tian: the return ratio from both probe runs
        let za = vb / ({$first}.is * vb - is * {$first}.vb)
        let t = -(1 + za * is / vb) / (1 + za * {$first}.is / {$first}.vb)
        let mag = db(t)
        let ph = 180 / pi * cph(t)
        let ph = ph - 360 * floor(ph[0] / 360 + 0.5)

        * worst margin over every unity-gain crossing
        let n = length(mag)
        let m0 = mag[0, n - 2]
        let m1 = mag[1, n - 1]
        let p0 = ph[0, n - 2]
        let p1 = ph[1, n - 1]
        let cross = (m0 * m1) lt 0
        let a = cross * m0 / (m0 - m1 + 1 - cross)
        * The continuous phase may run past +180 degrees, so each margin is wrapped into
        * (-180, 180] before the worst is taken, else a phase of +232 reads as 412 degrees.
        let pmk = 180 + p0 + a * (p1 - p0)
        let pmk = pmk - 360 * floor((pmk + 180) / 360)
        let pm = vecmin(pmk * cross + 1000 * (1 - cross))
        if mag[0] lt 0
          let pm = -1000
        end

        * gain margin at every crossing of -180 or +180 degrees
        let gm = 1000
        foreach edge 180 -180
          let cut = ((p0 + $edge) * (p1 + $edge)) lt 0
          let b = cut * (p0 + $edge) / (p0 - p1 + 1 - cut)
          let gmk = -(m0 + b * (m1 - m0))
          let gm = min(gm, vecmin(gmk * cut + 1000 * (1 - cut)))
        end
        if gm lt $gm_min
          set gm_min = $&gm
        end
        let t0 = mag[0]
        echo "state $state load $load $ch loop $kind: loop gain $&t0 dB, phase margin $&pm deg, gain margin $&gm dB"

        if $kind = 0
          if pm lt $pm_diff
            set pm_diff = $&pm
          end
          if $state = 4
            if pm lt $pm_diff_off
              set pm_diff_off = $&pm
            end
          else
            if pm lt $pm_diff_run
              set pm_diff_run = $&pm
            end
          end
          if $load = 1
            if pm lt $pm_diff_max
              set pm_diff_max = $&pm
            end
          end
        else
          if pm lt $pm_cm
            set pm_cm = $&pm
          end
          if $state = 4
            if pm lt $pm_cm_off
              set pm_cm_off = $&pm
            end
          else
            if pm lt $pm_cm_run
              set pm_cm_run = $&pm
            end
          end
        end
      end
    end

    * closed loop from the RF source, both channels
    if $state < 4
      alter vrf_p ac = 0.5
      alter vrf_n ac = 0.5
      ac dec 20 100k 2g
      alter vrf_p ac = 0
      alter vrf_n ac = 0
      let f = real(frequency)
      let n = length(f)
      let f0 = f[0, n - 2]
      let f1 = f[1, n - 1]
      foreach ch i q
        let h = db(v(bb{$ch}_p) - v(bb{$ch}_n))
        let h = h - h[0] + 3
        let h0 = h[0, n - 2]
        let h1 = h[1, n - 1]
        let cross = (h0 ge 0) * (h1 lt 0)
        let a = cross * h0 / (h0 - h1 + 1 - cross)
        let fk = f0 * exp(a * ln(f1 / f0))
        let bw = vecmin(fk * cross + 1e15 * (1 - cross))
        echo "state $state load $load $ch: bandwidth $&bw Hz"
        if bw lt $bw_min
          set bw_min = $&bw
        end
      end
    end
  end
end

if $decided = 1
  echo "pm_diff_deg = $pm_diff"
  echo "pm_cm_deg = $pm_cm"
  echo "pm_diff_running_deg = $pm_diff_run"
  echo "pm_cm_running_deg = $pm_cm_run"
  echo "pm_diff_off_deg = $pm_diff_off"
  echo "pm_cm_off_deg = $pm_cm_off"
  echo "pm_diff_maxload_deg = $pm_diff_max"
  echo "gain_margin_db = $gm_min"
  let bandwidth_mhz = $bw_min / 1e6
  print bandwidth_mhz
else
  echo "no figures: a comparator latch sat undecided (setb - resetb: $split_i V, $split_q V)"
end
rusage all
.endc
.end
