* limiter: self-biased inverter chain that squares one polyphase phase
.subckt limiter in out vdd vss

* input coupling, bottom plate on the polyphase side
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* gain stage, biased at its own trip point by rf
* Low-threshold devices keep overdrive at the trip point at ss, 1.62 V and -40 C, where
* standard devices sit near threshold and the gain at 900 MHz collapses.
xrf gate first vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xn1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The next two stages use the gain stage's devices, so their trip points follow its output
* bias. The second drives an equal stage, not a larger one, so that it switches fast on the
* slow edge it gets, because a slow switch here turns I/Q amplitude difference into skew.
xn2 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 third second vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drivers, tapered by 3 toward the switch gates
* Keep an even number of standard stages, so that the duty errors from their trip point
* drifting off vdd/2 over the corners cancel.
xn4 fourth third vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4 fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn5 out fourth vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xp5 out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58
.ends limiter
