settle: residual of a 160 mV DAC trial 65 ns after the step, switches frozen
.include ../circuits/mixer.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.include ../circuits/comparator.spice

.param tclk={64/900e6}

vdd vdd 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd 0 bias

* RF source, floating 50 ohm, terminated
rrf_p rf_p rf_mid 25
rrf_n rf_n rf_mid 25
rrf_mid rf_mid 0 10meg

* LO frozen by DC gate voltages
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 {vdd}
vlo_qn lo_qn 0 0
xmix_i rf_p rf_n lo_ip lo_in mi_p mi_n 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn mq_p mq_n 0 mixer

xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd 0 tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd 0 tia

* both DACs at code 32 with the half-step on, then bit 4 steps (code 48) at 20 ns
vc4 c4 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
vsearch search 0 {vdd}
bc4_b c4_b 0 v = v(vdd) - v(c4)
xdac_i vdd c4 0 0 0 0 0 c4_b vdd vdd vdd vdd search 0 mi_p mi_n ib_dac_i vdd 0 trim_dac
xdac_q vdd c4 0 0 0 0 0 c4_b vdd vdd vdd vdd search 0 mq_p mq_n ib_dac_q vdd 0 trim_dac

* Both comparators on the outputs, strobed as in the search. The trim logic moves the
* DAC when rdy rises, about 3 ns after the clock, so the clock rises at 17 ns and falls
* half a period later, and the reset's kick lands on the settling trial.
vclk clk 0 dc 0 pulse(0 {vdd} 17n 200p 200p {tclk/2-200p} {tclk})
xcmp_i bbi_p bbi_n clk cmp_i rdy_i vdd 0 comparator
xcmp_q bbq_p bbq_n clk cmp_q rdy_q vdd 0 comparator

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

* Every operating point here needs gmin stepping, so noopiter skips the plain
* Newton attempt that fails before it.
.option klu noopiter

.csparam vsupply={vdd}

.control
save bbi_p bbi_n bbq_p bbq_n
let vh = vsupply
set high = $&vh

* Settling of a 160 mV trial (code 32 to 48) on both channels, final value from DC.
* The first run has no load and the frozen LO state (ip, qp); the other four take
* the specified maximum load in each frozen LO state.
set settle = 0
foreach run 0 1 2 3 4
  set cl = 2p
  set rl = 20k
  set load = "maximum load"
  set gate_i = ip
  set gate_q = qp
  set in_high = 0
  set qn_high = 0
  if $run = 0
    set cl = 1f
    set rl = 1e12
    set load = "no load"
  end
  if ($run = 2) or ($run = 4)
    set gate_q = qn
    set qn_high = 1
  end
  if $run ge 3
    set gate_i = in
    set in_high = 1
  end
  let ip_level = $high * (1 - $in_high)
  let qp_level = $high * (1 - $qn_high)
  alter vlo_ip = ip_level
  alter vlo_in = $high - ip_level
  alter vlo_qp = qp_level
  alter vlo_qn = $high - qp_level
  foreach node bbi_p bbi_n bbq_p bbq_n
    alter cl_$node = $cl
  end
  alter rl_bbi = $rl
  alter rl_bbq = $rl
  alter vc4 dc = $high
  op
  set final = $curplot
  alter vc4 dc = 0
  * A 0.5 ns step moved the residual by under 2 uV from a 0.1 ns step at tt and
  * ss_cold, with a quarter of the time points.
  tran 0.5n 85.1n
  foreach ch i q
    let out = v(bb{$ch}_p) - v(bb{$ch}_n)
    let settled = {$final}.v(bb{$ch}_p) - {$final}.v(bb{$ch}_n)
    let residual = 1000 * abs(out[length(out) - 1] - settled)
    let step = 1000 * (settled - out[0])
    set residual_$ch = "$&residual"
    set step_$ch = "$&step"
    if residual gt $settle
      set settle = $&residual
    end
  end
  echo "state ($gate_i, $gate_q), $load: residual I $residual_i mV, Q $residual_q mV, steps $step_i and $step_q mV"
end

echo "settle_mv = $settle"
rusage all
.endc
.end
