* tia: fully differential transimpedance amplifier, folded-cascode OTA with a low-noise input stage

* The amplifier and its feedback network are separate subcircuits so that the loop
* bench can open both loops (at the input gates and at the common-mode sense).
.subckt tia_amplifier in_p in_n out_p out_n cm vcm ibias vdd vss

* bias, ibias (40 uA at typical) is sourced out of the pin
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpnbias nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Sink replica at a 25th of the sinks, with five resistor units in series where each
* sink has five in parallel, under a cascode replica so that it sits at the fold voltage.
xnbias_casc nbias casc nbias_low vss sky130_fd_pr__nfet_01v8 w=16.67 l=0.5 ad=4.834 as=4.834 pd=33.92 ps=33.92
xnbias nbias_low nbias nb1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbias_r1 nb1 nb2 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnbias_r2 nb2 nb3 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnbias_r3 nb3 nb4 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnbias_r4 nb4 nb5 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnbias_r5 nb5 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2

* Cascode gate. A second sink replica sets nbias again, and 40 uA through the shift
* resistor lifts it by 0.14 V (ss_cold) to 0.26 V (ff_hot). The cascodes are long enough
* to share the sinks' threshold, so the sinks keep 0.06 to 0.08 V above their saturation
* voltage at every corner, and the pair keeps 0.18 V at ff_hot. With 0.15 V there, its
* gain moved enough with mismatch to take the I/Q gain match past 0.3 dB.
xpcasc casc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xshift casc cr vss sky130_fd_pr__res_high_po w=1.41 l=19
xnrep cr cr cr1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnrep_r1 cr1 cr2 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnrep_r2 cr2 cr3 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnrep_r3 cr3 cr4 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnrep_r4 cr4 cr5 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnrep_r5 cr5 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2

* top sources, 230 uA into each cascode branch
xntop ptop nbias pt1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xntop_r1 pt1 pt2 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xntop_r2 pt2 pt3 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xntop_r3 pt3 pt4 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xntop_r4 pt4 pt5 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xntop_r5 pt5 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xptop ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=2 nf=2 ad=3.698 as=3.698 pd=26.37 ps=26.37

* output-stage bias, 40 uA into the diode of the output sources
xnload pload nbias pl1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnload_r1 pl1 pl2 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnload_r2 pl2 pl3 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnload_r3 pl3 pl4 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnload_r4 pl4 pl5 vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xnload_r5 pl5 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2
xpload pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Start-up helper. The PMOS gates start at vdd with the supply ramp, and 40 uA alone
* would take several hundred ns to pull them down, with the 1.4 mm tail on the line.
* Until the probe conducts, ready stays low and the helper discharges ibias.
xprobe ready ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xready_sink ready vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_n help ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_p help ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhelper ibias help vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 1.8 mA tail, in two halves because the kit's models stop near 1 mm of width
xtail_a tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=2 nf=24 ad=108.7 as=108.7 pd=757.2 ps=757.2
xtail_b tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=2 nf=24 ad=108.7 as=108.7 pd=757.2 ps=757.2
* Two millimetres a side for gm/Id near 14 (12 mS a side at tt), in weak inversion so that
* the sources sit only 0.13 (ff_hot) to 0.53 V (ss_cold) above the 0.55 V input common
* mode and the pair keeps its gm at ss_cold. Each side is two devices of 1 mm, each with
* its own mismatch draw.
xin_p_a fold_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=50 ad=147.9 as=147.9 pd=1035 ps=1035
xin_p_b fold_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=50 ad=147.9 as=147.9 pd=1035 ps=1035
xin_n_a fold_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=50 ad=147.9 as=147.9 pd=1035 ps=1035
xin_n_b fold_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=50 ad=147.9 as=147.9 pd=1035 ps=1035
* Bypass pair at vcm, a fifteenth of the input pair. If the inputs rise about 0.1 V
* above vcm it takes over the tail current, so the fold nodes keep their supply and the
* amplifier does not latch with its outputs and inputs high.
xbypass_n fold_n vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=133.3 l=0.35 nf=13 ad=20.82 as=20.82 pd=147.6 ps=147.6
xbypass_p fold_p vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=133.3 l=0.35 nf=13 ad=20.82 as=20.82 pd=147.6 ps=147.6

* folded cascode
* Sinks of 1 mA over about 150 ohm of degeneration (0.15 V at tt), which by hand about
* halves their noise current against the bare device.
xsink_n fold_n nbias deg_n vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=13 ad=40.6 as=40.6 pd=284.1 ps=284.1
xsink_p fold_p nbias deg_p vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=13 ad=40.6 as=40.6 pd=284.1 ps=284.1
xdeg_n deg_n vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2 m=5 mult=5
xdeg_p deg_p vss vss sky130_fd_pr__res_high_po w=1.41 l=2.2 m=5 mult=5
* about a seventh of the fold current is steered by the common-mode loop
xtrim_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=25.2 l=0.35 nf=2 ad=5.481 as=5.481 pd=38.67 ps=38.67
xtrim_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=25.2 l=0.35 nf=2 ad=5.481 as=5.481 pd=38.67 ps=38.67
xcasc_n mid_n casc fold_n vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2
xcasc_p mid_p casc fold_p vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2
xtop_n mid_n ptop vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
xtop_p mid_p ptop vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8

* output stage
* l=0.25 raises mid to leave the cascodes their overdrive at ff_hot
xdrive_n out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xdrive_p out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xsrc_n out_n pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107
xsrc_p out_p pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107

* Cascode compensation into the fold nodes, scaled with the input pair. The series
* resistor sets the margin of the LO-stopped loop at ff_hot against the gain margin at
* ss_cold.
xzero_n fold_n comp_n vss sky130_fd_pr__res_high_po w=5.73 l=0.8
xzero_p fold_p comp_p vss sky130_fd_pr__res_high_po w=5.73 l=0.8
xcomp_n comp_n out_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xcomp_p comp_p out_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2

* Common-mode error amplifier. 160 uA and a trim of twice the load's width absorb the
* mirror error between the tail and the sinks over corners with the output common mode
* within 7 mV of vcm. Trim and load are short to keep the cmfb pole out of the loop, and
* the pair is narrow, which holds the loop's margin with low passives.
xerrtail err_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xerr_sense cmfb cm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xerr_ref err_ref vcm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xerrload_a cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
xerrload_b err_ref err_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98

* Start-up clamp. With the outputs high the inputs follow them and the tail runs out of
* headroom. The clamp pulls both outputs down whenever the common-mode loop has lost its
* pull on the sinks.
xclampsense clamp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamppull clamp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_n out_n clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_p out_p clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIM bottom plates to substrate, estimated at 35 aF/um2
cbottom_n out_n vss 35f
cbottom_p out_p vss 35f
.ends tia_amplifier

.subckt tia_feedback in_p in_n out_p out_n cm vss

* feedback
* wide and long for a 0.2% match, which the bandwidth match needs
xfb_p out_p in_p vss sky130_fd_pr__res_high_po w=5.73 l=19.91
xfb_n out_n in_n vss sky130_fd_pr__res_high_po w=5.73 l=19.91
* Drawn as 2 x 2 units of 24.85 um, because Magic's MIM generator stops at 30 um a
* side. The model adds 0.15 um to a plate's width and length, so the units are a little
* smaller than a quarter of the plate and still give its 5 pF.
xfbcap_p in_p out_p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xfbcap_n in_n out_n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* input shunt, two halves with opposite plates to stay balanced
* each drawn as 3 x 3 units of 28.72 um, which give its 15 pF in the same way
xshunt_a in_p in_n sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xshunt_b in_n in_p sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45

* output common-mode sense
xsense_p out_p cm vss sky130_fd_pr__res_high_po w=0.35 l=49.27
xsense_n out_n cm vss sky130_fd_pr__res_high_po w=0.35 l=49.27
xsensecap_p cm out_p sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
xsensecap_n cm out_n sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

* MIM bottom plates to substrate, estimated at 35 aF/um2
cbottom_p out_p vss 93f
cbottom_n out_n vss 93f
cshunt_p in_p vss 262f
cshunt_n in_n vss 262f
.ends tia_feedback

.subckt tia in_p in_n out_p out_n vcm ibias vdd vss
xamplifier in_p in_n out_p out_n cm vcm ibias vdd vss tia_amplifier
xfeedback in_p in_n out_p out_n cm vss tia_feedback
.ends tia
