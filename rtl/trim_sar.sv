`timescale 1ns / 1ps

// trim_sar searches the 6-bit trim DAC codes of both channels together, MSB
// first and one bit a clock, from the signs that the comparators read at the
// baseband outputs. A comparator strobes at the rising edge and its decision
// drives the DAC at once through gates, together with the next trial bit, so
// each trial settles for nearly a whole clock, and the state register takes
// the decision at the falling edge. Reset holds mid-scale with search high,
// and its release passes two synchroniser flops, so the third rising edge
// after release strobes the MSB and the eighth strobes the LSB. done rises
// with the LSB decision and search then falls to remove the half-step.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       search,
    output logic       cmp_clk,
    output logic       done
);

  logic [1:0] sync;
  logic       ready;
  logic [5:0] strobed;
  logic [5:0] trial;
  logic [5:0] kept_i, kept_q;
  logic [5:0] decided_i, decided_q;
  logic       gate;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // bit under decision, one-hot, advanced at the strobe
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      strobed <= '0;
      done    <= 1'b0;
    end else if (done) begin
      strobed <= '0;
    end else begin
      strobed <= (strobed == '0) ? 6'b100000 : strobed >> 1;
      done    <= strobed[1];
    end

  // A trial bit stays set when its comparator reads the output below zero.
  assign decided_i = (kept_i & ~strobed) | (strobed & {6{~cmp_i}});
  assign decided_q = (kept_q & ~strobed) | (strobed & {6{~cmp_q}});

  // decisions registered half a clock after the strobe
  always_ff @(negedge clk or negedge ready)
    if (!ready) begin
      kept_i <= '0;
      kept_q <= '0;
      gate   <= 1'b0;
    end else begin
      kept_i <= decided_i;
      kept_q <= decided_q;
      gate   <= ~done;
    end

  // DAC codes
  assign trial  = done ? 6'b000000 : (strobed == '0) ? 6'b100000 : strobed >> 1;
  assign code_i = decided_i | trial;
  assign code_q = decided_q | trial;
  assign search = ~done;

  // The gate changes only while clk is low, so the comparator clock never
  // carries a short pulse.
  assign cmp_clk = clk & gate;

endmodule
