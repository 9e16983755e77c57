noise: double-sideband noise figure, an estimate from .noise with the switches frozen
.include ../circuits/mixer.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.options sparse

vdd vdd 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd 0 bias

* RF source, floating 50 ohm. Its own resistors are noiseless so that the
* input-referred noise is the circuit's alone
vrf rf_src_p rf_src_n dc 0 ac 1
rrf_p rf_src_p rf_p 25 noisy=0
rrf_n rf_src_n rf_n 25 noisy=0
rrf_mid_p rf_src_p 0 20meg noisy=0
rrf_mid_n rf_src_n 0 20meg noisy=0

* LO frozen, one state at a time
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 {vdd}
vlo_qn lo_qn 0 0
xmix_i rf_p rf_n lo_ip lo_in mi_p mi_n 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn mq_p mq_n 0 mixer

xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd 0 tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd 0 tia

* trim at mid-scale with the half-step on
xdac_i vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 mi_p mi_n ib_dac_i vdd 0 trim_dac
xdac_q vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 mq_p mq_n ib_dac_q vdd 0 trim_dac

* estimated wire loads of the top level
cw_mi_p mi_p 0 12f
cw_mi_n mi_n 0 12f
cw_mq_p mq_p 0 12f
cw_mq_n mq_n 0 12f

* specified maximum baseband load
cl_bbi_p bbi_p 0 2p
cl_bbi_n bbi_n 0 2p
cl_bbq_p bbq_p 0 2p
cl_bbq_n bbq_n 0 2p
rl_bbi bbi_p bbi_n 20k
rl_bbq bbq_p bbq_n 20k

.control
* The switches are frozen, so the source's white noise folds back unchanged while the wanted
* signal sees only the fundamental of the square LO in each sideband (2/pi each). The
* double-sideband factor is then pi^2/8 times the frozen one. Spot values from 1 to 4 MHz,
* averaged over the four LO states, for the worse channel.
set source_noise = 8.007764e-19
op
set vhigh = "$&v(vdd)"

* device shares of the I output's noise at 2 MHz in the state (ip, qp), for the post step
noise v(bbi_p, bbi_n) vrf lin 1 2meg 2meg 1
setplot noise1
set filetype = ascii
write noise_devices.raw
setplot op1

set factor_sum = 0
foreach state 0 1 2 3
  if $state = 1
    alter vlo_qp dc = 0
    alter vlo_qn dc = $vhigh
  end
  if $state = 2
    alter vlo_ip dc = 0
    alter vlo_in dc = $vhigh
  end
  if $state = 3
    alter vlo_qp dc = $vhigh
    alter vlo_qn dc = 0
  end
  set worst = 0
  foreach output i q
    noise v(bb{$output}_p, bb{$output}_n) vrf dec 10 1meg 4meg
    setplot previous
    let factor = mean(1 + inoise_spectrum^2 / $source_noise)
    let worse = max(factor, $worst)
    set worst = "$&worse"
  end
  let total = $factor_sum + $worst
  set factor_sum = "$&total"
end
let nf_dsb_db = 10 * log10(pi^2 / 8 * $factor_sum / 4)
print nf_dsb_db
.endc
.end
