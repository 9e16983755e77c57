`timescale 1ns / 1ps

// trim_sar searches the 6-bit trim DAC codes of both channels together, MSB
// first and one bit a clock, from the signs that the comparators read at the
// baseband outputs. A comparator strobes at the rising edge and raises rdy once
// its latch holds the decision. Each channel's code register takes that
// decision and the next trial bit on its own rdy, so the DAC stays still while
// the comparator regenerates and each trial then settles for nearly a whole
// clock. Reset holds mid-scale with search high, and its release passes two
// synchroniser flops, so the third rising edge after release strobes the MSB
// and the eighth the LSB. done rises and search falls at the falling edge after
// the LSB decision, when both codes are final.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    input  logic       rdy_i,
    input  logic       rdy_q,
    output logic [5:0] code_i,
    output logic [5:0] code_i_b,
    output logic [5:0] code_q,
    output logic [5:0] code_q_b,
    output logic       search,
    output logic       search_b,
    output logic       cmp_clk,
    output logic       done
);

  logic [1:0] sync;
  logic       ready;
  logic [5:0] under;
  logic       gate;
  logic [5:0] next_i, next_q;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // bit under decision (one-hot), strobe gate and done, moved while clk is low
  always_ff @(negedge clk or negedge ready)
    if (!ready) begin
      under <= 6'b100000;
      gate  <= 1'b0;
      done  <= 1'b0;
    end else if (gate) begin
      under <= under >> 1;
      gate  <= ~under[0];
      done  <= under[0];
    end else if (!done) begin
      gate  <= 1'b1;
    end

  // A trial bit stays set when its comparator reads the output below zero.
  assign next_i = (code_i & ~under) | (under & {6{~cmp_i}}) | (under >> 1);
  assign next_q = (code_q & ~under) | (under & {6{~cmp_q}}) | (under >> 1);

  // Both polarities come from registers of their own, because an inverter
  // after the register would cost the trial its last fraction of a nanosecond
  // at the slow corner.
  always_ff @(posedge rdy_i or negedge ready)
    if (!ready) begin
      code_i   <= 6'b100000;
      code_i_b <= 6'b011111;
    end else begin
      code_i   <= next_i;
      code_i_b <= ~next_i;
    end

  always_ff @(posedge rdy_q or negedge ready)
    if (!ready) begin
      code_q   <= 6'b100000;
      code_q_b <= 6'b011111;
    end else begin
      code_q   <= next_q;
      code_q_b <= ~next_q;
    end

  assign search   = ~done;
  assign search_b = done;

  // The gate changes only while clk is low, so the comparator clock never
  // carries a short pulse.
  assign cmp_clk = clk & gate;

endmodule
