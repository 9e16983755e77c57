* trim_dac: 6-bit offset-binary current DAC at the amplifier inputs

.subckt trim_dac code5 code4 code3 code2 code1 code0 code5_b code4_b code3_b code2_b code1_b code0_b
+ search search_b out_p out_n ibias vdd vss

* reference, ibias (20 uA) is sourced out of the pin
* a unit is 4/2 um (low-Vt for headroom at 1.62 V) and carries 4.17 uA, so that 2 Iu Rf is 10 mV
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* Start-up helper. The unit gates start at vdd with the supply ramp; until the probe
* conducts, ready stays low and the helper discharges ibias.
xprobe ready ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xready_sink ready vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_n help ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_inv_p help ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhelper ibias help vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode return, 32 units sunk from each input
xref sink_gate ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_p out_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
xsink_n out_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61

* The switch gates take both polarities of each bit straight from the trim logic's
* output cells, so the DAC carries no drivers of its own. A set bit sends its
* current to out_n.

* Unit cells. Each bit is one device of 2^k unit fingers: the kit scales its mismatch as
* 1/sqrt(W L), so it spreads exactly as 2^k separate units would, with far fewer devices
* to simulate. Bits are separate instances and mismatch on their own. NMOS switches
* steer them, because the inputs sit near 0.55 V where a PMOS switch starves.

* bit 5, 32 units
xu5 cell5 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=32 ad=19.72 as=19.72 pd=145.9 ps=145.9
xto_n5 cell5 code5 out_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xto_p5 cell5 code5_b out_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 4, 16 units
xu4 cell4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22
xto_n4 cell4 code4 out_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xto_p4 cell4 code4_b out_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3, 8 units
xu3 cell3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
xto_n3 cell3 code3 out_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xto_p3 cell3 code3_b out_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 units
xu2 cell2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xto_n2 cell2 code2 out_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_p2 cell2 code2_b out_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xu1 cell1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xto_n1 cell1 code1 out_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_p1 cell1 code1_b out_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xu0 cell0 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xto_n0 cell0 code0 out_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_p0 cell0 code0_b out_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-step pair, one half unit fixed on out_p and one moved there while search is high
* a half unit is two devices of unit size in series, slightly wider to make up for the lower one
xhalf_fixed_a half_fixed ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xhalf_fixed_b out_p ibias half_fixed vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xhalf_moved_a half_moved ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xhalf_moved_b cell_half ibias half_moved vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xhalf_to_p cell_half search out_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_to_n cell_half search_b out_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_dac
