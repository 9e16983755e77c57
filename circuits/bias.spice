* bias: reference mirrors and the common-mode voltage for both channels

.subckt bias iref vcm ibias_tia_i ibias_tia_q ibias_dac_i ibias_dac_q vdd vss

* iref is sunk here, every ibias output is a sink of its own
* unit of 5/4 um carries 10 uA, long for matching between channels
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtia_i ibias_tia_i iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xtia_q ibias_tia_q iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xdac_i ibias_dac_i iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdac_q ibias_dac_q iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode reference, 10 uA into 55 kohm
* iref is a bandgap voltage over the same resistor type, so vcm holds 0.55 V over corners
xvcm_sink vcm_mirror iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvcm_diode vcm_mirror vcm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcm_source vcm vcm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcm vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=117.79
.ends bias
