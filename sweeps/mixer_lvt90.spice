* mixer: candidate low-Vt switches of 90 um, same ports as circuits/mixer.spice
.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n vss

* 18 fingers of 5 um; junctions drawn as circuits/mixer.spice draws them, 0.29 um a strip
xs_pp rf_p lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xs_nn rf_n lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xs_pn rf_p lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xs_np rf_n lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
.ends mixer
