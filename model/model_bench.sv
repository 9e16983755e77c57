`timescale 1ns / 1fs

// The model at one corner: the trim search from reset release, then a tone at
// fLO + fLO/256 recorded over one baseband period, as in the chain bench.
module model_bench;

  localparam real PI = 3.14159265358979;
  localparam real F_LO = 900e6;
  localparam real CLOCK_NS = 64.0 / F_LO * 1e9;
  localparam real TONE_HZ = F_LO / 256.0;
  localparam real RF_PEAK = 5e-3;
  localparam int POINTS = 256;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp_i, cmp_q, rdy_i, rdy_q, cmp_clk, search, search_b, done;
  logic [5:0] code_i, code_q, code_i_b, code_q_b;
  real bb_i, bb_q;

  trim_sar sar (
      .clk, .rst_n, .cmp_i, .cmp_q, .rdy_i, .rdy_q, .code_i, .code_i_b, .code_q, .code_q_b,
      .search, .search_b, .cmp_clk, .done
  );

  downconverter_model model (
      .code_i, .code_q, .search, .cmp_clk, .cmp_i, .cmp_q, .rdy_i, .rdy_q, .bb_i, .bb_q
  );

  // trim clock, first rising edge half a period in, as in the trim bench
  always #(CLOCK_NS / 2.0) clk = ~clk;

  real release_ns, done_ns;
  real untrimmed_i, untrimmed_q;
  real sum_i_re, sum_i_im, sum_q_re, sum_q_im;
  real wanted_re, wanted_im, image_re, image_im;
  real amplitude_i, amplitude_q, phase_i, phase_q, phase_error;

  initial begin
    // Reset falls from unknown, so that the asynchronous resets see an edge.
    release_ns = CLOCK_NS / 32.0;
    #1 rst_n = 1'b0;
    #(release_ns - 1.0) rst_n = 1'b1;

    #1;
    untrimmed_i = bb_i;
    untrimmed_q = bb_q;

    // search, with a limit well past the nine clocks allowed
    fork
      @(posedge done) done_ns = $realtime - release_ns;
      #(20 * CLOCK_NS) $fatal(1, "done never rose");
    join_any
    disable fork;

    // trimmed offset, RF terminated
    #(CLOCK_NS);
    model.sample();
    $display("code_i = %0d", code_i);
    $display("code_q = %0d", code_q);
    $display("done_ns = %.4f", done_ns);
    $display("offset_untrimmed_i_mv = %.4f", 1e3 * untrimmed_i);
    $display("offset_untrimmed_q_mv = %.4f", 1e3 * untrimmed_q);
    $display("offset_i_mv = %.4f", 1e3 * bb_i);
    $display("offset_q_mv = %.4f", 1e3 * bb_q);

    // One baseband period of the tone. Combining I - jQ puts the wanted tone at
    // +fbb and its image at -fbb.
    model.rf_peak = RF_PEAK;
    model.rf_offset_hz = TONE_HZ;
    sum_i_re = 0.0; sum_i_im = 0.0; sum_q_re = 0.0; sum_q_im = 0.0;
    wanted_re = 0.0; wanted_im = 0.0; image_re = 0.0; image_im = 0.0;
    for (int point = 0; point < POINTS; point++) begin
      real angle;
      #(1e9 / TONE_HZ / POINTS);
      model.sample();
      angle = 2.0 * PI * TONE_HZ * $realtime * 1e-9;
      sum_i_re += bb_i * $cos(angle);
      sum_i_im -= bb_i * $sin(angle);
      sum_q_re += bb_q * $cos(angle);
      sum_q_im -= bb_q * $sin(angle);
      // (I - jQ) e^(-j angle) and (I - jQ) e^(+j angle)
      wanted_re += bb_i * $cos(angle) - bb_q * $sin(angle);
      wanted_im += -bb_i * $sin(angle) - bb_q * $cos(angle);
      image_re += bb_i * $cos(angle) + bb_q * $sin(angle);
      image_im += bb_i * $sin(angle) - bb_q * $cos(angle);
    end

    amplitude_i = 2.0 / POINTS * $sqrt(sum_i_re ** 2 + sum_i_im ** 2);
    amplitude_q = 2.0 / POINTS * $sqrt(sum_q_re ** 2 + sum_q_im ** 2);
    phase_i = $atan2(sum_i_im, sum_i_re) * 180.0 / PI;
    phase_q = $atan2(sum_q_im, sum_q_re) * 180.0 / PI;
    phase_error = phase_q - phase_i - 90.0;
    phase_error -= 360.0 * $floor((phase_error + 180.0) / 360.0);

    $display("gain_i_db = %.6f", 20.0 * $log10(amplitude_i / RF_PEAK));
    $display("gain_q_db = %.6f", 20.0 * $log10(amplitude_q / RF_PEAK));
    $display("phase_error_deg = %.6f", phase_error);
    $display("gain_mismatch_db = %.6f", 20.0 * $log10(amplitude_q / amplitude_i));
    $display("image_rejection_db = %.6f",
             10.0 * $log10((wanted_re ** 2 + wanted_im ** 2) / (image_re ** 2 + image_im ** 2)));
    $finish;
  end

endmodule
