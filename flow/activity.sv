// Routed sequencer run beside the testbench's RTL over one 16x row, for the power report.
`timescale 1ns/1ps

`define MISCA_SEQ_OUTPUTS(scope) { \
  scope``AZO1, scope``AZO2, scope``AZX1, scope``AZX2, scope``AZV1, scope``AZV2, \
  scope``CLR1, scope``CLR2, scope``SA1, scope``SA2, scope``SB1, scope``SB2, \
  scope``SO1, scope``SO2, scope``FA1, scope``FA2, scope``FAV1, scope``FAV2, \
  scope``FBX1, scope``FBX2, scope``FBV1, scope``FBV2, scope``FBO1, scope``FBO2, \
  scope``DP1, scope``DP2, scope``DZ1, scope``DZ2, scope``DN1, scope``DN2, \
  scope``VPC1, scope``VPC2, scope``VPD1, scope``VPD2, scope``HCOL1, scope``HCOL2, \
  scope``HREF1, scope``HREF2, scope``CKH1, scope``CKH2, scope``CKL1, scope``CKL2, \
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

  wire AZO1, AZO2, AZX1, AZX2, AZV1, AZV2, CLR1, CLR2, SA1, SA2, SB1, SB2, SO1, SO2;
  wire FA1, FA2, FAV1, FAV2, FBX1, FBX2, FBV1, FBV2, FBO1, FBO2, DP1, DP2, DZ1, DZ2;
  wire DN1, DN2, VPC1, VPC2, VPD1, VPD2, HCOL1, HCOL2, HREF1, HREF2, CKH1, CKH2, CKL1, CKL2;
  wire TST, RST, TX, SEL, GAIN16, VALID;
  wire [12:0] CODE;

  misca_seq_routed routed (.*);

  // The testbench's own instance runs without the offset constants, so the routed netlist is
  // compared with an RTL instance of its own, which has the product's.
  misca_seq reference (.CLK, .RST_N, .CMPH, .CMPL, .TEST, .FORCE_GAIN, .START);

  wire [60:0] routed_lines = `MISCA_SEQ_OUTPUTS();
  wire [60:0] model_lines  = `MISCA_SEQ_OUTPUTS(reference.);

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
