// Successive-approximation search of the gain-decision threshold for the decision bench.
`timescale 1ns/1ps

module decision_search #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            one_x,   // comparator H decided 1x at the last strobe
  output logic [BITS-1:0] level,   // CDS difference asked of the test input, in steps
  output logic            done,
  output logic            found    // both decisions seen: the threshold lies between level and level + 1
);

  logic [BITS-1:0] trial;
  logic            running;
  logic            seen_one_x;
  logic            seen_sixteen_x;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level          <= '0;
      trial          <= '0;
      running        <= 1'b0;
      done           <= 1'b0;
      seen_one_x     <= 1'b0;
      seen_sixteen_x <= 1'b0;
    end else if (!running && !done) begin
      level   <= {1'b1, {(BITS - 1){1'b0}}};
      trial   <= {1'b1, {(BITS - 1){1'b0}}};
      running <= 1'b1;
    end else if (running) begin
      // A 1x decision puts the threshold below the level tried, so that bit is cleared.
      if (one_x)
        level <= (level & ~trial) | (trial >> 1);
      else
        level <= level | (trial >> 1);
      seen_one_x     <= seen_one_x | one_x;
      seen_sixteen_x <= seen_sixteen_x | !one_x;
      trial          <= trial >> 1;

      if (trial == 1) begin
        running <= 1'b0;
        done    <= 1'b1;
      end
    end
  end

  assign found = seen_one_x & seen_sixteen_x;

endmodule
