* polyphase: two-stage RC quadrature network
.subckt polyphase in_ip in_qp in_in in_qn out_ip out_qp out_in out_qn vss

* Each capacitor runs from the next phase's input to this phase's output, which passes
* the sequence in which qp lags ip by 90 degrees. All resistors are at the kit's 5.73 um
* width, with l setting the value. Stage 2 stays this wide although it puts 5.6 fF to
* substrate on each end, because a 1% error in one stage 2 resistor moves I against Q by
* 0.14 degrees. At 5.73 um its mismatch is 0.25% (0.4% in stage 1).

* With the Q inputs grounded the outputs stay in quadrature, but I and Q differ in
* amplitude unless a pole sits at 900 MHz, and the limiters turn each percent into about
* 0.15 ps of skew. Poles at 765 MHz and 1.035 GHz hold the difference near 1% at tt and
* under 3% at the RC corners.

* stage 1, 500 ohm and 416 fF, pole at 765 MHz
xr1_ip in_ip mid_ip vss sky130_fd_pr__res_high_po w=5.73 l=7.535
xr1_qp in_qp mid_qp vss sky130_fd_pr__res_high_po w=5.73 l=7.535
xr1_in in_in mid_in vss sky130_fd_pr__res_high_po w=5.73 l=7.535
xr1_qn in_qn mid_qn vss sky130_fd_pr__res_high_po w=5.73 l=7.535
xc1_ip mid_ip in_qp sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc1_qp mid_qp in_in sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc1_in mid_in in_qn sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc1_qn mid_qn in_ip sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27

* stage 2, 1 kohm and 154 fF, pole at 1.035 GHz
xr2_ip mid_ip out_ip vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2_qp mid_qp out_qp vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2_in mid_in out_in vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2_qn mid_qn out_qn vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xc2_ip out_ip mid_qp sky130_fd_pr__cap_mim_m3_1 w=8.62 l=8.62
xc2_qp out_qp mid_in sky130_fd_pr__cap_mim_m3_1 w=8.62 l=8.62
xc2_in out_in mid_qn sky130_fd_pr__cap_mim_m3_1 w=8.62 l=8.62
xc2_qn out_qn mid_ip sky130_fd_pr__cap_mim_m3_1 w=8.62 l=8.62

.ends polyphase
