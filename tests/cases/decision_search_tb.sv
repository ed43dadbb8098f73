// Testbench of decision_search around a behavioural comparator with a set threshold.
`timescale 1ns/1ps

module decision_search_tb;

  localparam int STEP_UV = 100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       one_x = 1'b0;
  logic [9:0] level;
  logic       done;
  logic       found;

  int threshold_uv;
  int strobes = 0;
  bit swapped;
  bit never;
  bit always_flips;

  decision_search search (
    .clk   (clk),
    .rst_n (rst_n),
    .one_x (one_x),
    .level (level),
    .done  (done),
    .found (found)
  );

  // CLOCK AND STROBE
  // The strobe comes 400 ns after each clock edge, as in the bench, where the search clock
  // follows each strobe of comparator H by 100 ns.
  always #250 clk = !clk;

  always @(posedge clk) begin
    #400;
    if (rst_n && level != 0 && !done) begin
      strobes = strobes + 1;
      if (never)
        one_x = 1'b0;
      else if (always_flips)
        one_x = 1'b1;
      else
        one_x = ((level * STEP_UV > threshold_uv) != swapped);
    end
  end

  // RUN
  initial begin
    if (!$value$plusargs("threshold_uv=%d", threshold_uv))
      threshold_uv = 35000;
    swapped      = $test$plusargs("swapped");
    never        = $test$plusargs("never");
    always_flips = $test$plusargs("always");

    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    wait (done);
    #1000;

    $display("strobes = %0d", strobes);
    $display("level = %0d", level);
    $display("found = %0d", found);
    $finish;
  end

  initial begin
    #100000;
    $display("timeout");
    $finish;
  end

endmodule
