`timescale 1ns / 1ps

// Real-number model of balanced-iq at one corner. Each channel converts an RF
// tone at fLO + df with its own conversion gain and baseband phase at the
// tone, and the Q channel's LO lags I by 90 degrees plus the gate error. The
// outputs carry the untrimmed offset and the trim DAC. Each comparator strobes
// at the rising edge of cmp_clk, decides on its channel's output averaged over
// the aperture that follows, and shows the decision cmp_delay_ns and rdy
// rdy_delay_ns after the strobe. Every parameter comes in as a plusarg,
// written by the fit of the block runs at the corner; a missing one stops the
// run.
module downconverter_model (
    input  logic [5:0] code_i,
    input  logic [5:0] code_q,
    input  logic       search,
    input  logic       cmp_clk,
    output logic       cmp_i,
    output logic       cmp_q,
    output logic       rdy_i,
    output logic       rdy_q,
    output real        bb_i,         // differential baseband, V
    output real        bb_q
);

  localparam real PI = 3.14159265358979;
  localparam int APERTURE_POINTS = 16;

  // RF tone, set by the bench: open-circuit peak (V) and offset from fLO (Hz)
  real rf_peak = 0.0;
  real rf_offset_hz = 0.0;

  // conversion
  real gain_i, gain_q;               // V/V at the tone, RF open circuit to differential baseband
  real phase_i_deg, phase_q_deg;     // baseband phase at the tone
  real gate_error_deg;               // Q gates' lag beyond 90 degrees

  // offset and trim
  real offset_i_mv, offset_q_mv;     // at code 32 with search high
  real weight_mv[2][6];              // channel (0 I, 1 Q) and bit
  real half_mv[2];                   // output shift while search is high

  // comparators
  real threshold_i_mv, threshold_q_mv;
  real aperture_ns;                  // window after the strobe that the decision averages
  real cmp_delay_ns;                 // strobe to out
  real rdy_delay_ns;                 // strobe to rdy

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model parameter %s is missing", name);
    return value;
  endfunction

  initial begin
    gain_i         = required("gain_i");
    gain_q         = required("gain_q");
    phase_i_deg    = required("phase_i_deg");
    phase_q_deg    = required("phase_q_deg");
    gate_error_deg = required("gate_error_deg");
    offset_i_mv    = required("offset_i_mv");
    offset_q_mv    = required("offset_q_mv");
    half_mv[0]     = required("half_i_mv");
    half_mv[1]     = required("half_q_mv");
    threshold_i_mv = required("threshold_i_mv");
    threshold_q_mv = required("threshold_q_mv");
    aperture_ns    = required("aperture_ns");
    cmp_delay_ns   = required("cmp_delay_ns");
    rdy_delay_ns   = required("rdy_delay_ns");
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      weight_mv[0][bit_index] = required($sformatf("weight_i%0d_mv", bit_index));
      weight_mv[1][bit_index] = required($sformatf("weight_q%0d_mv", bit_index));
    end
    evaluate();
  end

  // DAC output relative to code 32 with search high
  function automatic real dac_mv(input int channel, input logic [5:0] code, input logic searching);
    real level = searching ? half_mv[channel] : 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      level += weight_mv[channel][bit_index] * ((code[bit_index] ? 1.0 : 0.0) - (bit_index == 5 ? 1.0 : 0.0));
    return level - half_mv[channel];
  endfunction

  // A real filter turns a negative frequency by minus its phase.
  function automatic real tone(input real gain, input real lo_phase_deg, input real bb_phase_deg);
    real side = (rf_offset_hz < 0.0) ? -1.0 : 1.0;
    real angle = 2.0 * PI * rf_offset_hz * $realtime * 1e-9
               + (lo_phase_deg + side * bb_phase_deg) * PI / 180.0;
    return gain * rf_peak * $cos(angle);
  endfunction

  function automatic void evaluate();
    bb_i = tone(gain_i, 0.0, phase_i_deg)
         + 1e-3 * (offset_i_mv + dac_mv(0, code_i, search));
    bb_q = tone(gain_q, 90.0 + gate_error_deg, phase_q_deg)
         + 1e-3 * (offset_q_mv + dac_mv(1, code_q, search));
  endfunction

  // outputs follow the codes at once; the bench samples the tone by calling sample()
  always @(code_i or code_q or search) evaluate();

  task automatic sample();
    evaluate();
  endtask

  // comparators
  int strobes = 0;

  // A strobe that cmp_clk ends before the decision or rdy is due gives neither,
  // as a comparator reset before its latch settles.
  task automatic decide(input int strobe);
    real first_i, first_q, moved_i, moved_q;
    logic above_i, above_q;

    // Deviations from the first sample are averaged, so that an output that
    // stays still is compared exactly at its own value.
    #(aperture_ns / APERTURE_POINTS / 2.0);
    evaluate();
    first_i = bb_i;
    first_q = bb_q;
    moved_i = 0.0;
    moved_q = 0.0;
    for (int point = 1; point < APERTURE_POINTS; point++) begin
      #(aperture_ns / APERTURE_POINTS);
      evaluate();
      moved_i += bb_i - first_i;
      moved_q += bb_q - first_q;
    end
    above_i = 1e3 * (first_i + moved_i / APERTURE_POINTS) > threshold_i_mv;
    above_q = 1e3 * (first_q + moved_q / APERTURE_POINTS) > threshold_q_mv;

    #(cmp_delay_ns - (APERTURE_POINTS - 0.5) * aperture_ns / APERTURE_POINTS);
    if (cmp_clk && strobe == strobes) begin
      cmp_i = above_i;
      cmp_q = above_q;
    end

    #(rdy_delay_ns - cmp_delay_ns);
    if (cmp_clk && strobe == strobes) begin
      rdy_i = 1'b1;
      rdy_q = 1'b1;
    end
  endtask

  always @(posedge cmp_clk) begin
    if (!(aperture_ns > 0.0 && aperture_ns < cmp_delay_ns && cmp_delay_ns < rdy_delay_ns))
      $fatal(1, "the comparator needs 0 < aperture_ns (%g) < cmp_delay_ns (%g) < rdy_delay_ns (%g)",
             aperture_ns, cmp_delay_ns, rdy_delay_ns);
    strobes++;
    fork
      decide(strobes);
    join_none
  end

  always @(negedge cmp_clk) begin
    rdy_i = 1'b0;
    rdy_q = 1'b0;
  end

  initial begin
    cmp_i = 1'b0;
    cmp_q = 1'b0;
    rdy_i = 1'b0;
    rdy_q = 1'b0;
  end

endmodule
