`timescale 1ns / 1ps

// Self-checking bench of trim_sar closed around the real-number model
module trim_sar_bench;

  localparam realtime FIRST_RISE_NS = 20.0;
  localparam realtime HIGH_NS = 35.556;
  localparam realtime LOW_NS = 35.555;
  localparam realtime PERIOD_NS = HIGH_NS + LOW_NS;
  localparam longint FIRST_RISE_PS = 20000;
  localparam longint HIGH_PS = 35556;
  localparam longint PERIOD_PS = 71111;
  localparam int MAX_LISTED = 30;
  localparam real TOLERANCE_MV = 1e-6;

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

  // case parameters, channel 0 is I and 1 is Q
  real offset_mv[2];
  real weight_mv[2][6];
  real half_mv[2];
  real threshold_mv[2];
  real delay_ns;
  real rdy_ns;
  real aperture_ns;
  real design_weight_mv[6];

  string case_name = "initial reset";
  int    checks = 0;
  int    failures = 0;

  // checks and failures counted by group of cases as well
  localparam int GROUPS = 7;
  string group_names[GROUPS] = '{"reset", "sweep", "boundary", "mismatch", "aperture", "release phase", "interrupt"};
  int    group = 0;
  int    group_checks[GROUPS] = '{0, 0, 0, 0, 0, 0, 0};
  int    group_failures[GROUPS] = '{0, 0, 0, 0, 0, 0, 0};
  int    seed = 20261;

  // trim clock, rising at 20 ns + k * 71.111 ns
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

  // checks
  task automatic count_check();
    checks++;
    group_checks[group]++;
  endtask

  task automatic report(input string what, input string expected, input string got);
    failures++;
    group_failures[group]++;
    if (failures <= MAX_LISTED)
      $display("FAIL %s: %s expected %s got %s", case_name, what, expected, got);
  endtask

  task automatic check_bits(input string what, input logic [7:0] expected, input logic [7:0] got);
    count_check();
    if (got !== expected) report(what, $sformatf("%0d", expected), $sformatf("%0d", got));
  endtask

  task automatic check_count(input string what, input longint expected, input longint got);
    count_check();
    if (got != expected) report(what, $sformatf("%0d", expected), $sformatf("%0d", got));
  endtask

  task automatic check_range(input string what, input real got, input real low, input real high);
    count_check();
    if (!(got >= low && got <= high))
      report(what, $sformatf("%.4f to %.4f", low, high), $sformatf("%.4f", got));
  endtask

  // event counters
  int      strobes = 0;
  int      changes = 0;
  int      code_changes = 0;
  realtime done_at = -1.0;
  realtime search_fell_at = -1.0;
  realtime search_b_rose_at = -1.0;
  realtime code_changed_at = -1.0;

  always @(posedge cmp_clk) strobes++;
  always @(code_i or code_q or search or done) changes++;
  always @(posedge done) done_at = $realtime;
  always @(negedge search) search_fell_at = $realtime;
  always @(posedge search_b) search_b_rose_at = $realtime;
  always @(code_i or code_q) begin
    code_changes++;
    code_changed_at = $realtime;
  end

  // Each channel's codes must hold from the strobe until its rdy, so that the
  // comparator decides on a still output. A reset may move them at any time.
  logic deciding[2] = '{1'b0, 1'b0};
  logic moved[2] = '{1'b0, 1'b0};

  always @(posedge cmp_clk) begin
    deciding = '{1'b1, 1'b1};
    moved    = '{1'b0, 1'b0};
  end

  always @(negedge rst_n) deciding = '{1'b0, 1'b0};

  always @(code_i) if (deciding[0]) moved[0] = 1'b1;
  always @(code_q) if (deciding[1]) moved[1] = 1'b1;

  task automatic decision_ready(input int channel);
    if (deciding[channel]) begin
      check_bits($sformatf("%s code moved between strobe and rdy", channel == 0 ? "I" : "Q"), 0, moved[channel]);
      deciding[channel] = 1'b0;
    end
  endtask

  always @(posedge rdy_i) decision_ready(0);
  always @(posedge rdy_q) decision_ready(1);

  // a strobe that ends without rdy, reset aside
  always @(negedge cmp_clk)
    if (rst_n === 1'b1)
      for (int channel = 0; channel < 2; channel++)
        if (deciding[channel]) begin
          count_check();
          report($sformatf("%s rdy before cmp_clk falls", channel == 0 ? "I" : "Q"), "1", "0");
          deciding[channel] = 1'b0;
        end

  // both polarities, checked just after every change of either
  always @(code_i or code_i_b or code_q or code_q_b or search or search_b) begin
    #0.001;
    check_bits("code_i_b the complement of code_i", {2'b00, ~code_i}, {2'b00, code_i_b});
    check_bits("code_q_b the complement of code_q", {2'b00, ~code_q}, {2'b00, code_q_b});
    check_bits("search_b the complement of search", {7'b0, ~search}, {7'b0, search_b});
  end

  // transfer and reference search

  // DAC output (mV) at a code, relative to code 32 with search high
  function automatic real dac_mv(input int channel, input logic [5:0] code, input logic searching);
    real level;
    level = -weight_mv[channel][5];
    for (int b = 0; b < 6; b++)
      if (code[b] === 1'b1) level += weight_mv[channel][b];
    if (!searching) level -= half_mv[channel];
    return level;
  endfunction

  function automatic real level_mv(input int channel, input logic [5:0] code, input logic searching);
    return offset_mv[channel] + dac_mv(channel, code, searching);
  endfunction

  // The model compares volts scaled back to mV, so a level exactly on the
  // threshold is scaled the same way here to land on the same side.
  function automatic logic reads_high(input int channel, input real level);
    return 1e3 * (1e-3 * level) > threshold_mv[channel];
  endfunction

  function automatic logic [5:0] reference_code(input int channel);
    logic [5:0] code;
    logic [5:0] trial;
    code = '0;
    for (int b = 5; b >= 0; b--) begin
      trial = code;
      trial[b] = 1'b1;
      if (!reads_high(channel, level_mv(channel, trial, 1'b1))) code = trial;
    end
    return code;
  endfunction

  // offset that puts the search-high level at a code exactly on the threshold
  function automatic real boundary_mv(input int channel, input logic [5:0] code);
    return threshold_mv[channel] - dac_mv(channel, code, 1'b1);
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic longint picoseconds(input realtime time_ns);
    return longint'(time_ns * 1000.0);
  endfunction

  // parameter sets
  task automatic set_design();
    for (int channel = 0; channel < 2; channel++) begin
      for (int b = 0; b < 6; b++) weight_mv[channel][b] = design_weight_mv[b];
      half_mv[channel]      = -5.0;
      threshold_mv[channel] = 0.0;
    end
    delay_ns    = 2.5;
    rdy_ns      = 3.5;
    aperture_ns = 1.3;
  endtask

  task automatic apply_parameters();
    model.offset_i_mv    = offset_mv[0];
    model.offset_q_mv    = offset_mv[1];
    model.threshold_i_mv = threshold_mv[0];
    model.threshold_q_mv = threshold_mv[1];
    model.cmp_delay_ns   = delay_ns;
    model.rdy_delay_ns   = rdy_ns;
    model.aperture_ns    = aperture_ns;
    for (int channel = 0; channel < 2; channel++) begin
      model.half_mv[channel] = half_mv[channel];
      for (int b = 0; b < 6; b++) model.weight_mv[channel][b] = weight_mv[channel][b];
    end
    model.sample();
  endtask

  // reset and release
  realtime released_at;
  int      strobes_at_assert;
  int      strobes_at_release;

  task automatic check_reset_state(input string when);
    check_bits({when, " code_i"}, 32, code_i);
    check_bits({when, " code_q"}, 32, code_q);
    check_bits({when, " code_i_b"}, 31, code_i_b);
    check_bits({when, " code_q_b"}, 31, code_q_b);
    check_bits({when, " search"}, 1, search);
    check_bits({when, " search_b"}, 0, search_b);
    check_bits({when, " done"}, 0, done);
    check_bits({when, " cmp_clk"}, 0, cmp_clk);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #0.001;
    check_reset_state("reset asserted,");
    strobes_at_assert = strobes;
  endtask

  task automatic release_now();
    check_reset_state("before release,");
    check_count("strobes in reset", 0, strobes - strobes_at_assert);
    released_at        = $realtime;
    strobes_at_release = strobes;
    done_at            = -1.0;
    search_fell_at     = -1.0;
    search_b_rose_at   = -1.0;
    rst_n              = 1'b1;
  endtask

  task automatic release_after_rise(input realtime phase_ns);
    @(posedge clk);
    #(phase_ns);
    release_now();
  endtask

  // final codes of one channel
  task automatic check_channel(input int channel, input logic [5:0] code);
    string name;
    real   output_mv, low_end, high_end, step_mv;
    name = channel == 0 ? "I" : "Q";
    check_bits({name, " code"}, reference_code(channel), code);

    output_mv = 1e3 * (channel == 0 ? model.bb_i : model.bb_q);
    check_range({name, " model output less bench transfer (mV)"},
                output_mv - level_mv(channel, code, 1'b0), -TOLERANCE_MV, TOLERANCE_MV);

    // The residual must lie within a local step above the threshold less the
    // half-step, which is half a step either side for the design values.
    low_end  = level_mv(channel, 6'd0, 1'b1);
    high_end = level_mv(channel, 6'd63, 1'b1) + weight_mv[channel][0];
    if (low_end > threshold_mv[channel])
      check_bits({name, " code above the range"}, 0, code);
    else if (high_end <= threshold_mv[channel])
      check_bits({name, " code below the range"}, 63, code);
    else begin
      step_mv = code === 6'd63 ? weight_mv[channel][0]
              : level_mv(channel, code + 6'd1, 1'b1) - level_mv(channel, code, 1'b1);
      check_range({name, " residual from threshold (mV)"}, output_mv - threshold_mv[channel],
                  -step_mv - half_mv[channel] - TOLERANCE_MV, -half_mv[channel] + TOLERANCE_MV);
    end
  endtask

  // wait for done and check the finished search
  task automatic finish_search();
    longint release_ps, done_ps, edges;
    int     changes_before, strobes_before, code_changes_at_done;
    logic [5:0] code_i_at_done, code_q_at_done;

    // done moves at a falling edge, so it is read just after each
    for (int n = 0; n < 14 && done !== 1'b1; n++) begin
      @(negedge clk);
      #0.001;
    end
    check_bits("done rises", 1, done);

    if (done === 1'b1) begin
      code_i_at_done       = code_i;
      code_q_at_done       = code_q;
      code_changes_at_done = code_changes;
      count_check();
      if (!(code_changed_at < done_at))
        report("last code change before done (ns)", $sformatf("before %.3f", done_at),
               $sformatf("%.3f", code_changed_at));
      check_range("search falls with done (ns)", search_fell_at - done_at, 0.0, 0.0);
      check_range("search_b rises with done (ns)", search_b_rose_at - done_at, 0.0, 0.0);

      // Release on the same picosecond as a rising edge races the
      // synchroniser, so that edge may count or not.
      release_ps = picoseconds(released_at) - FIRST_RISE_PS;
      done_ps    = picoseconds(done_at) - FIRST_RISE_PS;
      count_check();
      if (done_ps - release_ps > 9 * PERIOD_PS)
        report("release to done (ps)", $sformatf("at most %0d", 9 * PERIOD_PS),
               $sformatf("%0d", done_ps - release_ps));
      check_count("done off a falling edge (ps)", HIGH_PS, done_ps % PERIOD_PS);
      edges = done_ps / PERIOD_PS - release_ps / PERIOD_PS;
      if (release_ps % PERIOD_PS == 0 && edges == 7) edges = 8;
      check_count("rising edges from release to done", 8, edges);

      #(done_at + 0.75 * PERIOD_NS - $realtime);
      check_count("strobes from release to done", 6, strobes - strobes_at_release);
      check_bits("search after done", 0, search);
      check_channel(0, code_i);
      check_channel(1, code_q);
      check_bits("code_i final at done", code_i, code_i_at_done);
      check_bits("code_q final at done", code_q, code_q_at_done);

      changes_before = changes;
      strobes_before = strobes;
      #(4 * PERIOD_NS);
      check_count("code changes from done on", 0, code_changes - code_changes_at_done);
      check_count("output changes after done", 0, changes - changes_before);
      check_count("strobes after done", 0, strobes - strobes_before);
      check_bits("done held", 1, done);
      check_bits("search held low", 0, search);
    end
  endtask

  // one search from reset released at a phase after a rising edge
  task automatic run_case(input realtime phase_ns);
    case_name = $sformatf("%s (offsets %.3f, %.3f mV)", case_name, offset_mv[0], offset_mv[1]);
    assert_reset();
    apply_parameters();
    #(1.5 * PERIOD_NS);
    release_after_rise(phase_ns);
    finish_search();
  endtask

  // spread of release phases over the period
  function automatic realtime golden_phase(input int index);
    real turns;
    turns = index * 0.6180339887;
    return (turns - $floor(turns)) * PERIOD_NS;
  endfunction

  // random mismatch that shrinks with the square root of the weight
  task automatic draw_mismatch(input int channel, input real lsb_fraction);
    for (int b = 0; b < 6; b++)
      weight_mv[channel][b] = design_weight_mv[b]
          * (1.0 + uniform(-lsb_fraction, lsb_fraction) / $sqrt(1.0 * (1 << b)));
  endtask

  // cases
  localparam int SWEEP_POINTS = 132;
  real boundary_list[192];
  real sweep_list[SWEEP_POINTS];
  real phase_list[64];
  int  phase_count;
  real edge_offsets[3] = '{0.001, 0.002, 0.005};
  real fixed_mismatch_i[6] = '{10.3, 19.6, 40.8, 79.2, 161.5, 318.4};
  real fixed_mismatch_q[6] = '{9.7, 20.5, 39.3, 80.9, 158.6, 321.2};
  real interrupt_phases[5] = '{0.001, HIGH_NS / 2, HIGH_NS - 0.001, HIGH_NS + 0.001, PERIOD_NS - 0.001};

  initial begin
    rst_n = 1'b0;
    #1;
    for (int b = 0; b < 6; b++) design_weight_mv[b] = model.weight_mv[0][b];
    #(2 * PERIOD_NS);

    // untrimmed offsets over the range and beyond, I and Q from different places in the list
    group = 1;
    for (int k = 0; k < SWEEP_POINTS; k++) sweep_list[k] = -400.0 + 6.1 * k;
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      set_design();
      offset_mv[0] = sweep_list[k];
      offset_mv[1] = sweep_list[(53 * k + 17) % SWEEP_POINTS];
      delay_ns     = 2.0 + 0.5 * (k % 3);
      rdy_ns       = delay_ns + 0.9 + 0.2 * (k % 3);
      aperture_ns  = 1.0 + 0.5 * (k % 3);
      case_name    = $sformatf("sweep %0d", k);
      run_case(golden_phase(k));
    end

    // every code boundary, exactly on it and 1 uV either side
    group = 2;
    set_design();
    for (int code = 0; code < 64; code++) begin
      boundary_list[3 * code]     = boundary_mv(0, code);
      boundary_list[3 * code + 1] = boundary_mv(0, code) + 0.001;
      boundary_list[3 * code + 2] = boundary_mv(0, code) - 0.001;
    end
    for (int k = 0; k < 192; k++) begin
      set_design();
      offset_mv[0] = boundary_list[k];
      offset_mv[1] = boundary_list[(53 * k + 17) % 192];
      case_name    = $sformatf("boundary %0d", k);
      run_case(golden_phase(k + 7));
    end

    // boundaries with thresholds and half-steps off the design values
    for (int code = 0; code < 64; code += 3) begin
      for (int side = -1; side <= 1; side++) begin
        set_design();
        threshold_mv[0] = 3.0;
        threshold_mv[1] = -2.5;
        half_mv[0]      = -4.5;
        half_mv[1]      = -5.5;
        offset_mv[0]    = boundary_mv(0, code) + 0.001 * side;
        offset_mv[1]    = boundary_mv(1, 63 - code) - 0.001 * side;
        case_name       = $sformatf("threshold boundary %0d/%0d", code, side);
        run_case(golden_phase(code + side + 301));
      end
    end

    // DAC mismatch, half-steps from -6 to -4 mV and comparator thresholds of either sign
    group = 3;
    for (int set = 0; set < 12; set++) begin
      set_design();
      if (set == 0) begin
        for (int b = 0; b < 6; b++) begin
          weight_mv[0][b] = fixed_mismatch_i[b];
          weight_mv[1][b] = fixed_mismatch_q[b];
        end
        half_mv      = '{-6.0, -4.0};
        threshold_mv = '{4.0, -4.0};
      end else if (set == 1) begin
        for (int b = 0; b < 6; b++) begin
          weight_mv[0][b] = 1.04 * design_weight_mv[b];
          weight_mv[1][b] = 0.96 * design_weight_mv[b];
        end
        half_mv      = '{-4.0, -6.0};
        threshold_mv = '{-3.0, 2.0};
      end else begin
        for (int channel = 0; channel < 2; channel++) begin
          draw_mismatch(channel, 0.03);
          half_mv[channel]      = uniform(-6.0, -4.0);
          threshold_mv[channel] = uniform(-5.0, 5.0);
        end
      end
      delay_ns    = uniform(2.0, 3.2);
      rdy_ns      = delay_ns + uniform(0.8, 1.3);
      aperture_ns = uniform(1.0, delay_ns < 2.3 ? delay_ns - 0.1 : 2.2);

      for (int k = 0; k < 16; k++) begin
        for (int channel = 0; channel < 2; channel++) begin
          if (k < 6)
            offset_mv[channel] = boundary_mv(channel, $unsigned($random(seed)) % 64)
                               + (k % 2 == 0 ? 0.01 : -0.01);
          else if (k < 12)
            offset_mv[channel] = uniform(-300.0, 300.0);
          else
            offset_mv[channel] = uniform(330.0, 400.0);
        end

        // beyond the range, I and Q on both sides and in all four pairings
        if (k >= 12) begin
          if (k % 2 == 1) offset_mv[0] = -offset_mv[0];
          if (k / 2 % 2 == 1) offset_mv[1] = -offset_mv[1];
        end
        case_name = $sformatf("mismatch set %0d, %0d", set, k);
        run_case(golden_phase(16 * set + k + 500));
      end
    end

    // Offsets a quarter and three quarters of a step from a code boundary leave
    // decisions within a step of the threshold, where an output that moved
    // during the aperture reads on the wrong side. Apertures and delays are
    // those of the fast and slow corners.
    group = 4;
    for (int code = 0; code < 64; code++) begin
      for (int side = -1; side <= 1; side += 2) begin
        set_design();
        threshold_mv = '{3.0, -3.0};
        offset_mv[0] = boundary_mv(0, code) + side * (code % 2 == 0 ? 2.5 : 7.5);
        offset_mv[1] = boundary_mv(1, 63 - code) - side * (code % 2 == 0 ? 7.5 : 2.5);
        if (code % 4 < 2) begin
          aperture_ns = 1.0;
          delay_ns    = 2.0;
          rdy_ns      = 2.9;
        end else begin
          aperture_ns = 2.2;
          delay_ns    = 3.2;
          rdy_ns      = 4.4;
        end
        case_name = $sformatf("aperture %0d/%0d", code, side);
        run_case(golden_phase(2 * code + side + 700));
      end
    end

    // reset released at phases over one period and a few ps from each edge
    group = 5;
    phase_count = 0;
    for (int k = 0; k < 36; k++) phase_list[phase_count++] = k * PERIOD_NS / 36;
    foreach (edge_offsets[k]) begin
      phase_list[phase_count++] = edge_offsets[k];
      phase_list[phase_count++] = PERIOD_NS - edge_offsets[k];
      phase_list[phase_count++] = HIGH_NS + edge_offsets[k];
      phase_list[phase_count++] = HIGH_NS - edge_offsets[k];
    end
    phase_list[phase_count++] = HIGH_NS;
    for (int k = 0; k < phase_count; k++) begin
      set_design();
      offset_mv[0] = uniform(-310.0, 310.0);
      offset_mv[1] = uniform(-310.0, 310.0);
      case_name    = $sformatf("release phase %.3f ns", phase_list[k]);
      run_case(phase_list[k]);
    end

    // reset asserted again during a search, then a search with other offsets
    group = 6;
    for (int edge_count = 0; edge_count < 10; edge_count++) begin
      foreach (interrupt_phases[k]) begin
        set_design();
        offset_mv[0] = uniform(-310.0, 310.0);
        offset_mv[1] = uniform(-310.0, 310.0);
        case_name = $sformatf("interrupt after %0d edges + %.3f ns", edge_count, interrupt_phases[k]);
        assert_reset();
        apply_parameters();
        #(1.5 * PERIOD_NS);
        release_after_rise(golden_phase(10 * edge_count + k));
        repeat (edge_count) @(posedge clk);
        #(interrupt_phases[k]);
        assert_reset();

        offset_mv[0] = uniform(-310.0, 310.0);
        offset_mv[1] = uniform(-310.0, 310.0);
        apply_parameters();
        case_name = $sformatf("%s (offsets %.3f, %.3f mV)", case_name, offset_mv[0], offset_mv[1]);
        if (k % 2 == 0) begin
          #3;
          release_now();
        end else begin
          #(1.5 * PERIOD_NS);
          release_after_rise(golden_phase(k + 900));
        end
        finish_search();
      end
    end

    for (int index = 0; index < GROUPS; index++)
      $display("group %s: %0d failures in %0d checks", group_names[index], group_failures[index], group_checks[index]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // a search that never finishes must not hang the run
  initial begin
    #5ms;
    $fatal(1, "trim_sar_bench timed out");
  end

endmodule
