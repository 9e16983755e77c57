channel: transimpedance of each channel at the tone and the trim DAC, switches frozen
* Included after the corner's header and netlist by model/run.py.
.include ../../circuits/mixer.spice

vdd vdd 0 {vdd}

* reference current: bandgap voltage across a kit resistor (120 kohm), copied into the pin
vbg bg 0 1.2
xrref bg bg_sense 0 sky130_fd_pr__res_high_po w=1.41 l=519.475
vsense bg_sense 0 0
fref 0 iref vsense 1
xbias iref vcm ib_tia_i ib_tia_q ib_dac_i ib_dac_q vdd 0 bias

* RF source, floating 50 ohm, 1 V open circuit in the AC runs
vrf_p rf_src_p rf_mid dc 0 ac 0.5
vrf_n rf_mid rf_src_n dc 0 ac 0.5
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25
rrf_mid rf_mid 0 10meg

* LO frozen by DC gate voltages
vlo_ip lo_ip 0 {vdd}
vlo_in lo_in 0 0
vlo_qp lo_qp 0 {vdd}
vlo_qn lo_qn 0 0
xmix_i rf_p rf_n lo_ip lo_in xi_p xi_n 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn xq_p xq_n 0 mixer

* current into each amplifier input
vsense_ip xi_p mi_p 0
vsense_in xi_n mi_n 0
vsense_qp xq_p mq_p 0
vsense_qn xq_n mq_n 0

xtia_i mi_p mi_n bbi_p bbi_n vcm ib_tia_i vdd 0 tia
xtia_q mq_p mq_n bbq_p bbq_n vcm ib_tia_q vdd 0 tia

* both DACs take the same code
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vsearch search 0 {vdd}
* complements, as the trim logic's output cells give them
bc5_b c5_b 0 v = v(vdd) - v(c5)
bc4_b c4_b 0 v = v(vdd) - v(c4)
bc3_b c3_b 0 v = v(vdd) - v(c3)
bc2_b c2_b 0 v = v(vdd) - v(c2)
bc1_b c1_b 0 v = v(vdd) - v(c1)
bc0_b c0_b 0 v = v(vdd) - v(c0)
bsearch_b search_b 0 v = v(vdd) - v(search)
xdac_i c5 c4 c3 c2 c1 c0 c5_b c4_b c3_b c2_b c1_b c0_b search search_b mi_p mi_n ib_dac_i vdd 0 trim_dac
xdac_q c5 c4 c3 c2 c1 c0 c5_b c4_b c3_b c2_b c1_b c0_b search search_b mq_p mq_n ib_dac_q vdd 0 trim_dac

* specified maximum baseband load
cl_bbi_p bbi_p 0 2p
cl_bbi_n bbi_n 0 2p
cl_bbq_p bbq_p 0 2p
cl_bbq_n bbq_n 0 2p
rl_bbi bbi_p bbi_n 20k
rl_bbq bbq_p bbq_n 20k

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
cw_ib1 ib_tia_i 0 20f
cw_ib2 ib_tia_q 0 20f
cw_ib3 ib_dac_i 0 20f
cw_ib4 ib_dac_q 0 20f

.control
set num_threads=1
op
let vh = v(vdd)
set high = $&vh
let tone = 900e6 / 256
set fbb = $&tone

* response at the tone in each LO state: (ip,qp) (ip,qn) (in,qp) (in,qn)
* Each amplifier is also described by its input impedance and transimpedance, from the
* differential current that the mixer delivers.
foreach state 0 1 2 3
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
  ac lin 1 $fbb $fbb
  foreach ch i q
    let h = v(bb{$ch}_p) - v(bb{$ch}_n)
    let current = (i(vsense_{$ch}p) - i(vsense_{$ch}n)) / 2
    let zin = (v(m{$ch}_p) - v(m{$ch}_n)) / current
    let zt = h / current
    let h_re = real(h)
    let h_im = imag(h)
    let zin_re = real(zin)
    let zin_im = imag(zin)
    let zt_re = real(zt)
    let zt_im = imag(zt)
    echo "h_re_$ch$state = $&h_re"
    echo "h_im_$ch$state = $&h_im"
    echo "zin_re_$ch$state = $&zin_re"
    echo "zin_im_$ch$state = $&zin_im"
    echo "zt_re_$ch$state = $&zt_re"
    echo "zt_im_$ch$state = $&zt_im"
  end
end

* Conductance of one switch pair against its gate voltage, I mixer through lo_ip, Q in
* the state qp. The switches see the amplifier's input common mode, as in the chain.
alter vlo_in = 0
alter vlo_qp = $high
alter vlo_qn = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let gate = $point / 20 * $high
  alter vlo_ip = $&gate
  echo "gate_v$point = $&gate"
  ac lin 1 $fbb $fbb
  let current = (i(vsense_ip) - i(vsense_in)) / 2
  let across = v(rf_p) - v(rf_n) - v(mi_p) + v(mi_n)
  let conductance = real(current / across)
  echo "switch_s$point = $&conductance"
end

* DAC levels in the state (ip, qp): each bit alone with search low, then code 32 with search high
alter vlo_ip = $high
alter vsearch dc = 0
foreach code 0 1 2 4 8 16 32 63
  let value = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    if floor(value / weight) ge 1
      alter vc$bit dc = $high
      let value = value - weight
    else
      alter vc$bit dc = 0
    end
  end
  op
  let out_i = v(bbi_p) - v(bbi_n)
  let out_q = v(bbq_p) - v(bbq_n)
  echo "i_code$code = $&out_i"
  echo "q_code$code = $&out_q"
end
alter vc5 dc = $high
foreach bit 4 3 2 1 0
  alter vc$bit dc = 0
end
alter vsearch dc = $high
op
let out_i = v(bbi_p) - v(bbi_n)
let out_q = v(bbq_p) - v(bbq_n)
echo "i_code32_search = $&out_i"
echo "q_code32_search = $&out_q"
.endc
.end
