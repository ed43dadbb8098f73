// Flat vector wrapper of misca_seq for d_cosim in ngspice.
`timescale 1ns/1ps

// The output is split into two words because the Icarus shim of d_cosim carries at most
// 32 bits a port. Listed one after the other in the instance, they read as one 40-bit list.
module misca_seq_cosim (
  input  [7:0]  din,
  output [20:0] dout_lines,
  output [18:0] dout_row
);

  misca_seq sequencer (
    .CLK        (din[7]),
    .RST_N      (din[6]),
    .START      (din[5]),
    .TEST       (din[4]),
    .FORCE_GAIN (din[3:2]),
    .CMPH       (din[1]),
    .CMPL       (din[0]),
    .AZO_EN  (dout_lines[20]),
    .AZX_EN  (dout_lines[19]),
    .AZV_EN  (dout_lines[18]),
    .CLR_EN  (dout_lines[17]),
    .SA_EN   (dout_lines[16]),
    .SB_EN   (dout_lines[15]),
    .SO_EN   (dout_lines[14]),
    .FA_EN   (dout_lines[13]),
    .FAV_EN  (dout_lines[12]),
    .FBX_EN  (dout_lines[11]),
    .FBV_EN  (dout_lines[10]),
    .FBO_EN  (dout_lines[9]),
    .DP_EN   (dout_lines[8]),
    .DZ_EN   (dout_lines[7]),
    .DN_EN   (dout_lines[6]),
    .VPC_EN  (dout_lines[5]),
    .VPD_EN  (dout_lines[4]),
    .HCOL_EN (dout_lines[3]),
    .HREF_EN (dout_lines[2]),
    .CKH_EN  (dout_lines[1]),
    .CKL_EN  (dout_lines[0]),
    .TST     (dout_row[18]),
    .RST     (dout_row[17]),
    .TX      (dout_row[16]),
    .SEL     (dout_row[15]),
    .GAIN16  (dout_row[14]),
    .VALID   (dout_row[13]),
    .CODE    (dout_row[12:0])
  );

endmodule
