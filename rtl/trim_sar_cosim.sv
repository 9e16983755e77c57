`timescale 1ns / 1ps

// trim_sar behind one input and one output vector for ngspice d_cosim
module trim_sar_cosim (
    input  logic [5:0]  in,   // rst_n, clk, cmp_i, cmp_q, rdy_i, rdy_q
    output logic [27:0] out   // code_i, code_i_b, code_q, code_q_b, search, search_b, cmp_clk, done
);

  trim_sar sar (
      .rst_n   (in[5]),
      .clk     (in[4]),
      .cmp_i   (in[3]),
      .cmp_q   (in[2]),
      .rdy_i   (in[1]),
      .rdy_q   (in[0]),
      .code_i  (out[27:22]),
      .code_i_b(out[21:16]),
      .code_q  (out[15:10]),
      .code_q_b(out[9:4]),
      .search  (out[3]),
      .search_b(out[2]),
      .cmp_clk (out[1]),
      .done    (out[0])
  );

endmodule
