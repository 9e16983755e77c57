* mixer: double-balanced passive current-commutating switches
.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n vss

* 70 um for about 20 ohm at 1.25 V of gate drive, 14 fingers of 5 um
xs_pp rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xs_nn rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xs_pn rf_p lo_n bb_n vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xs_np rf_n lo_n bb_p vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
.ends mixer
