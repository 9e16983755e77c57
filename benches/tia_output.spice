* tia_output: Thevenin model of the amplifier's closed-loop output, for the comparator benches

* Closed-loop output of one amplifier, LO frozen in state (ip, qp), without its load.
* The differential (dm) and common-mode (cm) impedances differ, and the common-mode one
* is the lower at DC, which no passive T or pi network gives. So the sensed currents
* are split into their halves, each half develops its voltage on its own network, and
* the sums are put back on the pins. The networks are fitted to an AC run of the tia
* at tt from 100 kHz to 5 GHz (worst error 2.5% dm, 10% cm):
*   dm  10.2 ohm at DC, 47 ohm at 100 MHz, a 175 ohm peak near 320 MHz, then 4.8 pF
*   cm   3.2 ohm at DC, 104 ohm at 100 MHz, 160 ohm near 1 GHz, then 1.4 pF
* The fits at ss_cold and ff_hot (7.3 and 20.9 ohm dm, 3.6 and 5.2 ohm cm at DC, 5.3 and
* 4.3 pF dm) moved the delay at their own corner by under 3 ps, so the tt fit serves all.
.subckt tia_output out_p out_n vcm vd
vsense_p out_p top_p 0
vsense_n out_n top_n 0
bsource_p top_p 0 v = v(vcm) + v(vd) / 2 + v(dm) + v(cm)
bsource_n top_n 0 v = v(vcm) - v(vd) / 2 - v(dm) + v(cm)
bdm 0 dm i = (i(vsense_p) - i(vsense_n)) / 2
bcm 0 cm i = (i(vsense_p) + i(vsense_n)) / 2

* differential half
rdm0 dm dm1 10.2
rdm1 dm1 dm2 12.1
ldm1 dm1 dm2 163n
rdm2 dm2 dm3 15.1
ldm2 dm2 dm3 31.2n
rdm3 dm3 0 10.5k
ldm3 dm3 0 32.5n
cdm3 dm3 0 0.539p
cdm dm 0 4.76p

* common mode
rcm0 cm cm1 3.18
rcm1 cm1 cm2 64
lcm1 cm1 cm2 232n
rcm2 cm2 cm3 996
lcm2 cm2 cm3 36n
rcm3 cm3 0 53.5
lcm3 cm3 0 37.4n
ccm3 cm3 0 12.1p
rcmc cm cmc 9
ccm cmc 0 1.43p
.ends tia_output
