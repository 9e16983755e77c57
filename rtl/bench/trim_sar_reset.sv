`timescale 1ns / 1ps

// Reset test of trim_sar: every output sampled for X and Z around each reset
module trim_sar_reset;

  localparam realtime FIRST_RISE_NS = 20.0;
  localparam realtime HIGH_NS = 35.556;
  localparam realtime LOW_NS = 35.555;
  localparam realtime PERIOD_NS = HIGH_NS + LOW_NS;
  localparam realtime SAMPLE_NS = 3.717;
  localparam int MAX_LISTED = 20;

  logic       clk;
  logic       rst_n;
  logic       cmp_i, cmp_q, rdy_i, rdy_q;
  logic [5:0] code_i, code_q, code_i_b, code_q_b;
  logic       search, search_b, cmp_clk, done;

  trim_sar dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .cmp_i   (cmp_i),
      .cmp_q   (cmp_q),
      .rdy_i   (rdy_i),
      .rdy_q   (rdy_q),
      .code_i  (code_i),
      .code_i_b(code_i_b),
      .code_q  (code_q),
      .code_q_b(code_q_b),
      .search  (search),
      .search_b(search_b),
      .cmp_clk (cmp_clk),
      .done    (done)
  );

  downconverter_model model (
      .code_i (code_i),
      .code_q (code_q),
      .search (search),
      .cmp_clk(cmp_clk),
      .cmp_i  (cmp_i),
      .cmp_q  (cmp_q),
      .rdy_i  (rdy_i),
      .rdy_q  (rdy_q),
      .bb_i   (),
      .bb_q   ()
  );

  initial begin
    clk = 1'b0;
    #(FIRST_RISE_NS);
    forever begin
      clk = 1'b1;
      #(HIGH_NS);
      clk = 1'b0;
      #(LOW_NS);
    end
  end

  // sampling
  int reset_checks = 0;
  int unknown_outputs = 0;

  task automatic sample_one(input string name, input logic unknown);
    reset_checks++;
    if (unknown) begin
      unknown_outputs++;
      if (unknown_outputs <= MAX_LISTED)
        $display("FAIL reset test: %s unknown at %.3f ns (rst_n %b)", name, $realtime, rst_n);
    end
  endtask

  task automatic sample_outputs();
    sample_one("code_i", $isunknown(code_i));
    sample_one("code_i_b", $isunknown(code_i_b));
    sample_one("code_q", $isunknown(code_q));
    sample_one("code_q_b", $isunknown(code_q_b));
    sample_one("search", $isunknown(search));
    sample_one("search_b", $isunknown(search_b));
    sample_one("cmp_clk", $isunknown(cmp_clk));
    sample_one("done", $isunknown(done));
  endtask

  // on a grid that slides over the clock phases, and 1 ps after every clock and reset edge
  initial begin
    #0.001;
    forever begin
      sample_outputs();
      #(SAMPLE_NS);
    end
  end

  always @(clk or rst_n or rdy_i or rdy_q) begin
    #0.001;
    sample_outputs();
  end

  task automatic set_offsets(input real offset_i, input real offset_q);
    model.offset_i_mv = offset_i;
    model.offset_q_mv = offset_q;
    model.sample();
  endtask

  task automatic release_after_rise(input realtime phase_ns);
    @(posedge clk);
    #(phase_ns);
    rst_n = 1'b1;
  endtask

  // reasserted a number of rising edges after release, plus a phase
  task automatic interrupt(input int edges, input realtime phase_ns, input realtime hold_ns);
    repeat (edges) @(posedge clk);
    #(phase_ns);
    rst_n = 1'b0;
    #(hold_ns);
    rst_n = 1'b1;
  endtask

  // Reset is asserted in the inactive region of time 0, after every process
  // waits on its events, so the first negedge of rst_n reaches the flops.
  initial begin
    #0 rst_n = 1'b0;
    #(5 * PERIOD_NS + 13.0);
    rst_n = 1'b1;
    #(12 * PERIOD_NS);

    // mid-search, with cmp_clk high, reset shorter than a clock period
    set_offsets(-47.0, 133.0);
    rst_n = 1'b0;
    release_after_rise(PERIOD_NS - 0.001);
    interrupt(4, HIGH_NS / 2, 2.0);
    #(12 * PERIOD_NS);

    // mid-search, just after a falling edge, held over a rising edge
    set_offsets(212.0, -301.0);
    rst_n = 1'b0;
    release_after_rise(0.001);
    set_offsets(-5.0, 77.0);
    interrupt(6, HIGH_NS + 0.001, 1.3 * PERIOD_NS);
    #(12 * PERIOD_NS);

    // right after the falling edge that raises done
    set_offsets(355.0, -390.0);
    rst_n = 1'b0;
    release_after_rise(HIGH_NS + 20.0);
    interrupt(8, HIGH_NS + 0.001, 0.5);
    #(12 * PERIOD_NS);

    // after done, released on a rising edge
    set_offsets(31.0, -12.0);
    rst_n = 1'b0;
    #(3 * PERIOD_NS);
    release_after_rise(0.0);
    #(12 * PERIOD_NS);

    // a burst of short pulses during a search
    set_offsets(-160.0, 160.0);
    rst_n = 1'b0;
    release_after_rise(7.0);
    repeat (3) @(posedge clk);
    repeat (5) begin
      #(HIGH_NS / 3);
      rst_n = 1'b0;
      #1.0;
      rst_n = 1'b1;
    end
    #(12 * PERIOD_NS);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $finish;
  end

endmodule
