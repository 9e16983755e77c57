* tia: fully differential transimpedance amplifier, folded-cascode Miller OTA

* The amplifier and its feedback network are separate subcircuits so that the loop
* bench can open both loops (at the input gates and at the common-mode sense).
.subckt tia_amplifier in_p in_n out_p out_n cm vcm ibias vdd vss

* bias, ibias is sourced out of the pin
* long diode, so the tail current matches between channels
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpnbias nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcasc casc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncasc casc casc vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xntop ptop nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptop ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnload pload nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpload pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=5.14 l=0.5 ad=1.491 as=1.491 pd=10.86 ps=10.86

* input pair
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=408 l=3 nf=17 ad=62.64 as=62.64 pd=437.2 ps=437.2
* area set by the 1.2 mV offset budget
xin_p fold_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.6 nf=8 ad=65.25 as=65.25 pd=452.6 ps=452.6
xin_n fold_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.6 nf=8 ad=65.25 as=65.25 pd=452.6 ps=452.6

* folded cascode
xsink_n fold_n nbias vss vss sky130_fd_pr__nfet_01v8 w=176 l=2 nf=11 ad=27.84 as=27.84 pd=195.5 ps=195.5
xsink_p fold_p nbias vss vss sky130_fd_pr__nfet_01v8 w=176 l=2 nf=11 ad=27.84 as=27.84 pd=195.5 ps=195.5
* a sixth of the sink current is steered by the common-mode loop
xtrim_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc_n mid_n casc fold_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xcasc_p mid_p casc fold_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xtop_n mid_n ptop vdd vdd sky130_fd_pr__pfet_01v8 w=42.5 l=2 nf=6 ad=7.19 as=7.19 pd=51.61 ps=51.61
xtop_p mid_p ptop vdd vdd sky130_fd_pr__pfet_01v8 w=42.5 l=2 nf=6 ad=7.19 as=7.19 pd=51.61 ps=51.61

* output stage
xdrive_n out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xdrive_p out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xsrc_n out_n pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107
xsrc_p out_p pload vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=15.22 as=15.22 pd=107 ps=107

* Miller compensation
* the zero resistor is well above 1/gm so that its zero leads the output pole
xzero_n fold_n comp_n vss sky130_fd_pr__res_high_po w=1.41 l=1.84
xzero_p fold_p comp_p vss sky130_fd_pr__res_high_po w=1.41 l=1.84
xcomp_n comp_n out_n sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcomp_p comp_p out_p sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

* common-mode error amplifier
xerrtail err_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=3 ad=27.84 as=27.84 pd=192.6 ps=192.6
xerr_sense cmfb cm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xerr_ref err_ref vcm err_tail err_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xerrload_a cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xerrload_b err_ref err_ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Start-up clamp. With the outputs high the inputs follow them, the tail runs out of
* headroom and the pair turns off, which is a second stable state. The clamp pulls
* both outputs down whenever the common-mode loop has lost its pull on the sinks.
xclampsense clamp cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamppull clamp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp_n out_n clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_p out_p clamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIM bottom plates, estimated
.ends tia_amplifier

.subckt tia_feedback in_p in_n out_p out_n cm vss

* feedback
xfb_p out_p in_p vss sky130_fd_pr__res_high_po w=2.85 l=9.28
xfb_n out_n in_n vss sky130_fd_pr__res_high_po w=2.85 l=9.28
xfbcap_p in_p out_p sky130_fd_pr__cap_mim_m3_1 w=47.28 l=47.28
xfbcap_n in_n out_n sky130_fd_pr__cap_mim_m3_1 w=47.28 l=47.28

* input shunt, two halves with opposite plates to stay balanced
xshunt_a in_p in_n sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xshunt_b in_n in_p sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45

* output common-mode sense
xsense_p out_p cm vss sky130_fd_pr__res_high_po w=0.35 l=49.27
xsense_n out_n cm vss sky130_fd_pr__res_high_po w=0.35 l=49.27
xsensecap_p cm out_p sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
xsensecap_n cm out_n sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

* MIM bottom plates, estimated
.ends tia_feedback

.subckt tia in_p in_n out_p out_n vcm ibias vdd vss
xamplifier in_p in_n out_p out_n cm vcm ibias vdd vss tia_amplifier
xfeedback in_p in_n out_p out_n cm vss tia_feedback
.ends tia
