* bias: reference mirrors and the common-mode voltage for both channels

.subckt bias iref vcm ibias_tia_i ibias_tia_q ibias_dac_i ibias_dac_q vdd vss

* iref is sunk here, and every ibias output is a sink of its own
* the DACs take 2.08 iref (five units of 4.17 uA), so that their step (Iu Rf) holds over corners
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdac_i ibias_dac_i iref vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=4 nf=2 ad=2.218 as=2.218 pd=16.17 ps=16.17
xdac_q ibias_dac_q iref vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=4 nf=2 ad=2.218 as=2.218 pd=16.17 ps=16.17

* common-mode reference, 40 uA into 13.3 kohm. The hold capacitor is 0.5 pF, so the
* node's pole sits near 24 MHz, above the amplifiers' closed-loop bandwidth
* iref is a bandgap voltage over the same resistor type, so vcm holds 0.55 V over corners
xvcm_sink vcm_mirror iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xvcm_diode vcm_mirror vcm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
xvcm_source vcm vcm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
xvcm vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=27.14
xvcm_hold vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Constant-gm reference for the amplifiers. Their loop time constants must follow
* Rf Cf over corners, so their transconductance is set by a res_high_po (gm about
* ln(K)/Rb) and not by iref, whose gm would fall by a quarter from cold to hot.
xcg_diode cg_n cg_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xcg_wide cg_p cg_n cg_s vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9
xcg cg_s vss vss sky130_fd_pr__res_high_po w=1.41 l=19.20
xcg_load_n cg_n cg_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg_load_p cg_p cg_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up, pulls the PMOS gates down until cg_n carries current
* low-Vt pull so that it acts from about 0.6 V of supply
xkick_pull kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_hold kick cg_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xkick cg_p kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier outputs (40 uA), through a strong-inversion diode so that the channels match
xamp_copy amp_n cg_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
xamp_diode amp_n amp_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xtia_i ibias_tia_i amp_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xtia_q ibias_tia_q amp_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
.ends bias
