* tia: fully differential transimpedance amplifier, folded-cascode OTA

* The amplifier and its feedback network are separate subcircuits so that the loop
* bench can open both loops (at the input gates and at the common-mode sense).
.subckt tia_amplifier in_p in_n out_p out_n cm vcm ibias vdd vss

* bias, ibias (40 uA at typical) is sourced out of the pin
* diode area sets the tail match between channels, and so their bandwidth match
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
* 40 uA here, so that the large sink gates charge within 100 ns at start-up
xpnbias nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
* sink replica under a cascode replica, so that it sits at the fold-node voltage
xnbias_casc nbias casc nbias_low vss sky130_fd_pr__nfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xnbias nbias_low nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
xpcasc casc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
xncasc casc casc vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xntop ptop nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptop ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnload pload nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpload pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72

* Start-up helper. The PMOS gates start at vdd with the supply ramp, and 40 uA alone
* would take about 200 ns to pull them down. Until the probe conducts, ready stays low
* and the helper discharges ibias.
xprobe ready ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xready_sink ready vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_n help ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_p help ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhelper ibias help vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* wide for headroom: with the inputs 0.2 V high it must still hold the pair current
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=2 nf=34 ad=81.2 as=81.2 pd=570.1 ps=570.1
* area set by the 1.2 mV offset budget
xin_p fold_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.6 nf=8 ad=65.25 as=65.25 pd=452.6 ps=452.6
xin_n fold_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.6 nf=8 ad=65.25 as=65.25 pd=452.6 ps=452.6
* Bypass pair at vcm, a fifteenth of the input pair. If the inputs rise about 0.1 V
* above vcm it takes over the tail current, so the fold nodes keep their supply and the
* amplifier does not latch with its outputs and inputs high. At rest it carries 6%.
xbypass_n fold_n vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.6 ad=7.734 as=7.734 pd=53.92 ps=53.92
xbypass_p fold_p vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=26.67 l=0.6 ad=7.734 as=7.734 pd=53.92 ps=53.92

* folded cascode
xsink_n fold_n nbias vss vss sky130_fd_pr__nfet_01v8 w=176 l=2 nf=11 ad=27.84 as=27.84 pd=195.5 ps=195.5
xsink_p fold_p nbias vss vss sky130_fd_pr__nfet_01v8 w=176 l=2 nf=11 ad=27.84 as=27.84 pd=195.5 ps=195.5
* about a tenth of the fold current is steered by the common-mode loop
xtrim_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=8.9 l=1 ad=2.581 as=2.581 pd=18.38 ps=18.38
xtrim_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=8.9 l=1 ad=2.581 as=2.581 pd=18.38 ps=18.38
xcasc_n mid_n casc fold_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xcasc_p mid_p casc fold_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xtop_n mid_n ptop vdd vdd sky130_fd_pr__pfet_01v8 w=49.5 l=2 nf=7 ad=8.203 as=8.203 pd=58.89 ps=58.89
xtop_p mid_p ptop vdd vdd sky130_fd_pr__pfet_01v8 w=49.5 l=2 nf=7 ad=8.203 as=8.203 pd=58.89 ps=58.89

* output stage
xdrive_n out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xdrive_p out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xsrc_n out_n pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107
xsrc_p out_p pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107

* Cascode compensation into the fold nodes. The series resistor puts a zero near the
* crossover of the LO-stopped loop, and is kept small enough to hold 8 dB of gain margin.
xzero_n fold_n comp_n vss sky130_fd_pr__res_high_po w=1.41 l=1.84
xzero_p fold_p comp_p vss sky130_fd_pr__res_high_po w=1.41 l=1.84
xcomp_n comp_n out_n sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70
xcomp_p comp_p out_p sky130_fd_pr__cap_mim_m3_1 w=12.70 l=12.70

* common-mode error amplifier
xerrtail err_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=20.88 as=20.88 pd=146.6 ps=146.6
xerr_sense cmfb cm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xerr_ref err_ref vcm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xerrload_a cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xerrload_b err_ref err_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Start-up clamp. With the outputs high the inputs follow them and the tail runs out of
* headroom, which at 1.62 V and -40 C the bypass pair alone cannot prevent. The clamp
* pulls both outputs down whenever the common-mode loop has lost its pull on the sinks.
xclampsense clamp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamppull clamp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp_n out_n clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_p out_p clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIM bottom plates to substrate, estimated at 35 aF/um2
cbottom_n out_n vss 5.8f
cbottom_p out_p vss 5.8f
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
