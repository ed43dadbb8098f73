// Row sequencer of the MISCA column.
`timescale 1ns/1ps

module misca_seq #(
  parameter int OFFSET_1X  = -190, // code offset at 1x, in LSB, with the pedestal
  parameter int OFFSET_16X = 74  // code offset at 16x, in LSB
) (
  input  logic               CLK,
  input  logic               RST_N,
  input  logic               CMPH,
  input  logic               CMPL,
  input  logic               TEST,
  input  logic [1:0]         FORCE_GAIN,
  input  logic               START,

  output logic               AZO_EN,
  output logic               AZX_EN,
  output logic               AZV_EN,
  output logic               CLR_EN,
  output logic               SA_EN,
  output logic               SB_EN,
  output logic               SO_EN,
  output logic               FA_EN,
  output logic               FAV_EN,
  output logic               FBX_EN,
  output logic               FBV_EN,
  output logic               FBO_EN,
  output logic               DP_EN,
  output logic               DZ_EN,
  output logic               DN_EN,
  output logic               VPC_EN,
  output logic               VPD_EN,
  output logic               HCOL_EN,
  output logic               HREF_EN,
  output logic               CKH_EN,
  output logic               CKL_EN,

  output logic               TST,
  output logic               RST,
  output logic               TX,
  output logic               SEL,

  output logic signed [12:0] CODE,
  output logic               GAIN16,
  output logic               VALID
);

  // LINE INDICES
  localparam int AZO  = 0;
  localparam int AZX  = 1;
  localparam int AZV  = 2;
  localparam int CLR  = 3;
  localparam int SA   = 4;
  localparam int SB   = 5;
  localparam int FA   = 6;
  localparam int FBX  = 7;
  localparam int FBV  = 8;
  localparam int FBO  = 9;
  localparam int DP   = 10;
  localparam int DZ   = 11;
  localparam int DN   = 12;
  localparam int VPC  = 13;
  localparam int VPD  = 14;
  localparam int HCOL = 15;
  localparam int HREF = 16;
  localparam int CKH  = 17;
  localparam int CKL  = 18;
  localparam int SO   = 19;
  localparam int FAV  = 20;
  localparam int LINES = 21;

  // PHASE PATTERNS
  localparam logic [LINES-1:0] HOLD     = LINES'(1 << SA) | LINES'(1 << FA) | LINES'(1 << FBX)
                                        | LINES'(1 << FBO) | LINES'(1 << VPC) | LINES'(1 << HCOL);
  localparam logic [LINES-1:0] REST     = HOLD | LINES'(1 << AZO) | LINES'(1 << AZX);
  localparam logic [LINES-1:0] CLEAR    = LINES'(1 << SA) | LINES'(1 << HCOL) | LINES'(1 << CLR)
                                        | LINES'(1 << FAV) | LINES'(1 << FBV) | LINES'(1 << DZ);
  localparam logic [LINES-1:0] DECIDE   = CLEAR | LINES'(1 << VPD);
  localparam logic [LINES-1:0] RELEASE  = CLEAR | LINES'(1 << VPC);
  localparam logic [LINES-1:0] SAMPLE_B = (HOLD & ~LINES'(1 << SA)) | LINES'(1 << SB);
  localparam logic [LINES-1:0] PEDESTAL = (SAMPLE_B & ~LINES'(1 << VPC)) | LINES'(1 << VPD);
  localparam logic [LINES-1:0] REZERO   = LINES'(1 << AZO) | LINES'(1 << AZV) | LINES'(1 << SO)
                                        | LINES'(1 << VPC) | LINES'(1 << HREF);
  localparam logic [LINES-1:0] CONVERT  = LINES'(1 << SA) | LINES'(1 << FA) | LINES'(1 << VPC)
                                        | LINES'(1 << HREF);
  localparam logic [LINES-1:0] SETTLE   = (CONVERT & ~LINES'(1 << SA)) | LINES'(1 << SO);
  localparam logic [LINES-1:0] CONV_IN  = CONVERT | LINES'(1 << FBV) | LINES'(1 << FBO);
  localparam logic [LINES-1:0] CONV_AMP = CONVERT | LINES'(1 << FBX);
  localparam logic [LINES-1:0] STROBE   = LINES'(1 << CKH) | LINES'(1 << CKL);
  localparam logic [LINES-1:0] DAC      = LINES'(1 << DP) | LINES'(1 << DZ) | LINES'(1 << DN);

  // STATES
  localparam logic [2:0] S_IDLE = 3'd0;
  localparam logic [2:0] S_AZR  = 3'd1;
  localparam logic [2:0] S_TX   = 3'd2;
  localparam logic [2:0] S_DEC  = 3'd3;
  localparam logic [2:0] S_INT  = 3'd4;
  localparam logic [2:0] S_AZC  = 3'd5;
  localparam logic [2:0] S_CONV = 3'd6;

  logic [2:0]         state, state_next;
  logic [3:0]         count, count_next;  // clock within the state
  logic               gain_next;
  logic               test_row;           // TEST captured at START
  logic               test_next;
  logic               amplify;            // CONV amplify phase may follow the comparators
  logic [LINES-1:0]   phase1, phase2;
  logic [LINES-1:0]   phase1_next, phase2_next;
  logic               dac_plus, dac_zero, dac_minus;
  logic [LINES-1:0]   phase2_dac;         // phase2 with the DAC select of the comparators
  logic [LINES-1:0]   rise_half, fall_half; // their XOR is the line word
  logic [LINES-1:0]   line;
  logic signed [13:0] sum;
  logic signed [13:0] total;
  logic [13:0]        weight;
  int                 trimmed;

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = count + 4'd1;
    gain_next  = GAIN16;

    case (state)
      S_IDLE: begin
        count_next = 4'd0;
        if (START) state_next = S_AZR;
      end
      S_AZR: if (count == 4'd3) begin
        state_next = S_TX;
        count_next = 4'd0;
      end
      S_TX: if (count == 4'd2) begin
        state_next = S_DEC;
        count_next = 4'd0;
      end
      S_DEC: begin
        state_next = S_INT;
        count_next = 4'd0;
        case (FORCE_GAIN)
          2'b01:   gain_next = 1'b0;
          2'b10:   gain_next = 1'b1;
          default: gain_next = !CMPH;
        endcase
      end
      S_INT: if (count == (GAIN16 ? 4'd15 : 4'd0)) begin
        state_next = S_AZC;
        count_next = 4'd0;
      end
      S_AZC: begin
        state_next = S_CONV;
        count_next = 4'd0;
      end
      S_CONV: if (count == 4'd12) begin
        state_next = S_IDLE;
        count_next = 4'd0;
      end
      default: begin
        state_next = S_IDLE;
        count_next = 4'd0;
      end
    endcase
  end

  // ENABLES FOR THE NEXT CLOCK
  always_comb begin
    case (state_next)
      S_TX: begin
        phase1_next = HOLD;
        phase2_next = HOLD;
      end
      S_DEC: begin
        // CF is cleared on VCM while X-OUT closes the loop. VPI returns to VCM behind the
        // strobe, with CF still off X, so the 35 mV step of X reaches no capacitor that integrates.
        phase1_next = DECIDE;
        phase2_next = RELEASE | LINES'(1 << CKH);
      end
      S_INT: begin
        // At 1x VPI sits on VCMD while CS transfers, so v0 carries a pedestal of -(CS/CF) 35 mV
        // and the top of the 0.8 V range stays inside the converter. OFFSET_1X adds it back.
        phase1_next = HOLD;
        phase2_next = gain_next ? SAMPLE_B : PEDESTAL;
      end
      S_AZC: begin
        // CFA and CFB float with v0 while the OTA re-zeroes, then CFA returns alone. CS stays
        // on OUT until the first amplify, because with CFA alone the feedback factor is near one
        // and OUT needs that load for the loop's phase margin.
        phase1_next = REZERO;
        phase2_next = SETTLE;
      end
      S_CONV: begin
        // The first step amplifies with the charge that CFB kept from INT, so it has no sample.
        phase1_next = ((count_next == 4'd0) ? SETTLE : CONV_IN) | STROBE;
        phase2_next = (count_next == 4'd12) ? CONV_IN : CONV_AMP;
      end
      default: begin
        phase1_next = REST;
        phase2_next = REST;
      end
    endcase
  end

  assign test_next = (state == S_IDLE) ? TEST : test_row;

  // SEQUENCE REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state    <= S_IDLE;
      count    <= 4'd0;
      GAIN16   <= 1'b0;
      test_row <= 1'b0;
      phase2   <= REST;
      amplify  <= 1'b0;
      TST      <= 1'b0;
      RST      <= 1'b0;
      TX       <= 1'b0;
      SEL      <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      GAIN16   <= gain_next;
      test_row <= test_next;
      phase2   <= phase2_next;
      amplify  <= (state_next == S_CONV) && (count_next != 4'd12);
      TST      <= test_next;
      RST      <= !test_next && (state_next == S_AZR) && (count_next < 4'd2);
      TX       <= !test_next && (state_next == S_TX) && (count_next == 4'd0);
      SEL      <= !test_next && (state_next != S_IDLE);
    end
  end

  // PHASE-1 ENABLES
  // They are loaded at the falling edge with the next clock's values, so the rising edge takes
  // a settled word. The state, and so state_next, is stable at the falling edge.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) phase1 <= REST;
    else        phase1 <= phase1_next;
  end

  // CODE FORMATION
  assign weight = 14'd2048 >> count;
  assign total  = sum + (CMPH ? 14'sd1 : 14'sd0);

  // The fixed offsets are the same at every corner. The gain is set by the references.
  assign trimmed = int'(total) - (GAIN16 ? OFFSET_16X : OFFSET_1X);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sum   <= '0;
      CODE  <= '0;
      VALID <= 1'b0;
    end else begin
      if (state == S_IDLE && START) VALID <= 1'b0;

      if (state == S_AZC) sum <= '0;

      if (state == S_CONV && count != 4'd12) begin
        if (CMPH)       sum <= sum + $signed(weight);
        else if (!CMPL) sum <= sum - $signed(weight);
      end

      if (state == S_CONV && count == 4'd12) begin
        if (trimmed > 4095)       CODE <= 13'sd4095;
        else if (trimmed < -4096) CODE <= -13'sd4096;
        else                      CODE <= 13'(trimmed);
        VALID <= 1'b1;
      end
    end
  end

  // DAC SELECT
  // In the amplify phase DP, DZ and DN follow the comparator latches, sampled at the falling edge
  // 250 ns after the strobe. DZ is also on in DEC phase 2, for the clear of CFB.
  assign dac_plus  = amplify && CMPH;
  assign dac_zero  = (amplify && !CMPH && CMPL) || phase2[DZ];
  assign dac_minus = amplify && !CMPH && !CMPL;
  assign phase2_dac = (phase2 & ~DAC) | (LINES'(dac_plus) << DP) | (LINES'(dac_zero) << DZ)
                    | (LINES'(dac_minus) << DN);

  // SWITCH LINES
  // Each line is phase1 while CLK is high and phase2_dac while it is low. One register on each
  // edge holds a half and the line is their XOR, so a line that keeps its level across an edge
  // toggles nothing. The phase generator holds an enabled line through its own output, and a
  // glitch from a mux on CLK would open that switch for the whole dead time.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) rise_half <= REST;
    else        rise_half <= phase1 ^ fall_half;
  end

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) fall_half <= '0;
    else        fall_half <= phase2_dac ^ rise_half;
  end

  assign line = rise_half ^ fall_half;

  // OUTPUTS
  assign AZO_EN  = line[AZO];
  assign AZX_EN  = line[AZX];
  assign AZV_EN  = line[AZV];
  assign CLR_EN  = line[CLR];
  assign SA_EN   = line[SA];
  assign SB_EN   = line[SB];
  assign SO_EN   = line[SO];
  assign FA_EN   = line[FA];
  assign FAV_EN  = line[FAV];
  assign FBX_EN  = line[FBX];
  assign FBV_EN  = line[FBV];
  assign FBO_EN  = line[FBO];
  assign DP_EN   = line[DP];
  assign DZ_EN   = line[DZ];
  assign DN_EN   = line[DN];
  assign VPC_EN  = line[VPC];
  assign VPD_EN  = line[VPD];
  assign HCOL_EN = line[HCOL];
  assign HREF_EN = line[HREF];
  assign CKH_EN  = line[CKH];
  assign CKL_EN  = line[CKL];

endmodule
