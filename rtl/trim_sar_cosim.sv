`timescale 1ns / 1ps

// trim_sar behind one input and one output vector for ngspice d_cosim
module trim_sar_cosim (
    input  logic [3:0]  in,   // rst_n, clk, cmp_i, cmp_q
    output logic [14:0] out   // code_i[5:0], code_q[5:0], search, cmp_clk, done
);

  trim_sar sar (
      .rst_n  (in[3]),
      .clk    (in[2]),
      .cmp_i  (in[1]),
      .cmp_q  (in[0]),
      .code_i (out[14:9]),
      .code_q (out[8:3]),
      .search (out[2]),
      .cmp_clk(out[1]),
      .done   (out[0])
  );

endmodule
