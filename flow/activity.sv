// Routed sequencer run beside the testbench's RTL over one 16x row, for the power report.
`timescale 1ns/1ps

`define MISCA_SEQ_OUTPUTS(scope) { \
  scope``AZO_EN, scope``AZX_EN, scope``AZV_EN, scope``CLR_EN, scope``SA_EN, scope``SB_EN, \
  scope``SO_EN, scope``FA_EN, scope``FAV_EN, scope``FBX_EN, scope``FBV_EN, scope``FBO_EN, \
  scope``DP_EN, scope``DZ_EN, scope``DN_EN, scope``VPC_EN, scope``VPD_EN, scope``HCOL_EN, \
  scope``HREF_EN, scope``CKH_EN, scope``CKL_EN, \
  scope``TST, scope``RST, scope``TX, scope``SEL, scope``CODE, scope``GAIN16, scope``VALID}

module misca_seq_activity;

  // ROUTED NETLIST
  // It sees the testbench's own inputs, comparators included, so its nets switch as the
  // RTL's do in the closed loop.
  wire       CLK        = misca_seq_tb.CLK;
  wire       RST_N      = misca_seq_tb.RST_N;
  wire       CMPH       = misca_seq_tb.CMPH;
  wire       CMPL       = misca_seq_tb.CMPL;
  wire       TEST       = misca_seq_tb.TEST;
  wire [1:0] FORCE_GAIN = misca_seq_tb.FORCE_GAIN;
  wire       START      = misca_seq_tb.START;

  wire AZO_EN, AZX_EN, AZV_EN, CLR_EN, SA_EN, SB_EN, SO_EN, FA_EN, FAV_EN, FBX_EN, FBV_EN;
  wire FBO_EN, DP_EN, DZ_EN, DN_EN, VPC_EN, VPD_EN, HCOL_EN, HREF_EN, CKH_EN, CKL_EN;
  wire TST, RST, TX, SEL, GAIN16, VALID;
  wire [12:0] CODE;

  misca_seq_routed routed (.*);

  // The testbench's own instance runs without the offset constants, so the routed netlist is
  // compared with an RTL instance of its own, which has the product's.
  misca_seq reference (.CLK, .RST_N, .CMPH, .CMPL, .TEST, .FORCE_GAIN, .START);

  wire [39:0] routed_lines = `MISCA_SEQ_OUTPUTS();
  wire [39:0] model_lines  = `MISCA_SEQ_OUTPUTS(reference.);

  // COMPARISON
  bit in_row = 0;
  int mismatches = 0;

  always @(CLK) if (in_row) begin
    #5;
    if (routed_lines !== model_lines) mismatches++;
  end

  // ROW WINDOW
  // The dump starts at the edge that takes START and stops at the edge that raises VALID,
  // so the average is over exactly one row.
  string   path;
  realtime start;

  initial begin
    if (!$value$plusargs("vcd=%s", path)) path = "misca_seq_16x.vcd";
    $dumpfile(path);

    @(posedge misca_seq_tb.START);
    @(posedge misca_seq_tb.CLK);
    start = $realtime;
    in_row = 1;
    $dumpvars(0, routed);
    @(posedge misca_seq_tb.VALID);
    #6;
    if (misca_seq_tb.GAIN16 !== 1'b1) $fatal(1, "the dumped row is not a 16x row");
    if (mismatches > 0) $fatal(1, "routed netlist differs from the RTL at %0d edges", mismatches);
    $display("row of %0d clocks dumped, routed netlist equal to the RTL at every edge",
             $rtoi(($realtime - 6.0 - start) / 500.0));
    $finish;
  end

endmodule
