// Flat vector wrapper of misca_seq for d_cosim in ngspice.
`timescale 1ns/1ps

// The output is split into two words because the Icarus shim of d_cosim carries at most
// 32 bits a port. Listed one after the other in the instance, they read as one 61-bit list.
module misca_seq_cosim (
  input  [7:0]  din,
  output [31:0] dout_high,
  output [28:0] dout_low
);

  wire [60:0] lines;

  misca_seq sequencer (
    .CLK        (din[7]),
    .RST_N      (din[6]),
    .START      (din[5]),
    .TEST       (din[4]),
    .FORCE_GAIN (din[3:2]),
    .CMPH       (din[1]),
    .CMPL       (din[0]),
    .AZO1 (lines[60]), .AZO2 (lines[59]),
    .AZX1 (lines[58]), .AZX2 (lines[57]),
    .AZV1 (lines[56]), .AZV2 (lines[55]),
    .CLR1 (lines[54]), .CLR2 (lines[53]),
    .SA1  (lines[52]), .SA2  (lines[51]),
    .SB1  (lines[50]), .SB2  (lines[49]),
    .SO1  (lines[48]), .SO2  (lines[47]),
    .FA1  (lines[46]), .FA2  (lines[45]),
    .FAV1 (lines[44]), .FAV2 (lines[43]),
    .FBX1 (lines[42]), .FBX2 (lines[41]),
    .FBV1 (lines[40]), .FBV2 (lines[39]),
    .FBO1 (lines[38]), .FBO2 (lines[37]),
    .DP1  (lines[36]), .DP2  (lines[35]),
    .DZ1  (lines[34]), .DZ2  (lines[33]),
    .DN1  (lines[32]), .DN2  (lines[31]),
    .VPC1 (lines[30]), .VPC2 (lines[29]),
    .VPD1 (lines[28]), .VPD2 (lines[27]),
    .HCOL1(lines[26]), .HCOL2(lines[25]),
    .HREF1(lines[24]), .HREF2(lines[23]),
    .CKH1 (lines[22]), .CKH2 (lines[21]),
    .CKL1 (lines[20]), .CKL2 (lines[19]),
    .TST    (lines[18]),
    .RST    (lines[17]),
    .TX     (lines[16]),
    .SEL    (lines[15]),
    .GAIN16 (lines[14]),
    .VALID  (lines[13]),
    .CODE   (lines[12:0])
  );

  assign dout_high = lines[60:29];
  assign dout_low  = lines[28:0];

endmodule
