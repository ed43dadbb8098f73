`timescale 1ns/1ps

module misca_seq_tb;

  // COLUMN CONSTANTS
  localparam real VCM        = 1.50;
  localparam real VP         = 1.62;   // column reset level, kept away from VCM on purpose
  localparam real VR         = 0.40;
  localparam real VREFH      = VCM + VR / 4.0;
  localparam real VREFL      = VCM - VR / 4.0;
  localparam real VCMD_SHIFT = 0.035;
  localparam real CS_OVER_CF = 0.5;
  localparam real LSB        = 0.8 / 4096.0;
  localparam real HALF       = 250.0;  // ns, 2 MHz clock
  localparam int  PEDESTAL   = $rtoi(CS_OVER_CF * VCMD_SHIFT * 4096.0 / VR + 0.5); // LSB, 1x row

  // LINE INDICES
  localparam int AZO = 0, AZX = 1, AZV = 2, CLR = 3, SA = 4, SB = 5, FA = 6, FBX = 7, FBV = 8;
  localparam int FBO = 9, DP = 10, DZ = 11, DN = 12, VPC = 13, VPD = 14, HCOL = 15, HREF = 16;
  localparam int CKH = 17, CKL = 18, SO = 19, FAV = 20;

  // DUT
  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic       CMPH = 1'bx;
  logic       CMPL = 1'bx;
  logic       TEST = 1'bx;
  logic [1:0] FORCE_GAIN = 2'bxx;
  logic       START = 1'bx;

  wire [20:0]        line;
  wire               TST, RST, TX, SEL, GAIN16, VALID;
  wire signed [12:0] CODE;

  // The behavioural column is ideal, so the only constant here adds back its 1x pedestal.
  misca_seq #(.OFFSET_1X(-PEDESTAL), .OFFSET_16X(0)) dut (
    .CLK, .RST_N, .CMPH, .CMPL, .TEST, .FORCE_GAIN, .START,
    .AZO_EN  (line[AZO]),  .AZX_EN  (line[AZX]),  .AZV_EN  (line[AZV]),
    .CLR_EN  (line[CLR]),  .SA_EN   (line[SA]),   .SB_EN   (line[SB]),
    .SO_EN   (line[SO]),   .FA_EN   (line[FA]),   .FAV_EN  (line[FAV]),
    .FBX_EN  (line[FBX]),  .FBV_EN  (line[FBV]),  .FBO_EN  (line[FBO]),
    .DP_EN   (line[DP]),   .DZ_EN   (line[DZ]),   .DN_EN   (line[DN]),
    .VPC_EN  (line[VPC]),  .VPD_EN  (line[VPD]),  .HCOL_EN (line[HCOL]),
    .HREF_EN (line[HREF]), .CKH_EN  (line[CKH]),  .CKL_EN  (line[CKL]),
    .TST, .RST, .TX, .SEL, .CODE, .GAIN16, .VALID
  );

  // A copy with fixed constants, so that the trim arithmetic is checked on the same rows
  localparam int TRIM_1X = 22, TRIM_16X = 40;
  wire signed [12:0] CODE_TRIM;

  misca_seq #(.OFFSET_1X(TRIM_1X - PEDESTAL), .OFFSET_16X(TRIM_16X)) trimmed (
    .CLK, .RST_N, .CMPH, .CMPL, .TEST, .FORCE_GAIN, .START, .CODE(CODE_TRIM)
  );

  function automatic int trim_of(input int code, input logic gain16);
    int value = code - (gain16 ? TRIM_16X : TRIM_1X);
    return value > 4095 ? 4095 : (value < -4096 ? -4096 : value);
  endfunction

  wire [39:0] outputs = {line, TST, RST, TX, SEL, GAIN16, VALID, CODE};

  always #(HALF) CLK = !CLK;

  // BEHAVIOURAL COLUMN
  real dcds = 0.0;     // CDS difference the pixel will show
  real col = VP;
  real x_base = VP;    // X node level held by CAZ
  real v = 0.0;        // OUT - X on the feedback capacitor
  real cfb = 0.0;      // charge on CFB, as a residue
  real cs_top = VP;    // CS top plate level
  real vpi_shift = 0.0; // VPI below VCM, settled a quarter clock after an edge
  int  model_errors = 0;

  function automatic real x_level();
    return x_base - vpi_shift;
  endfunction

  function automatic real out_level();
    return x_level() + v;
  endfunction

  task automatic model_error(input string what);
    model_errors++;
    if (model_errors <= 5) $display("model: %s at %0t", what, $realtime);
  endtask

  always @(posedge RST) col = VP;

  always @(negedge TX) col = VP - dcds;

  always @(CLK) begin
    #(HALF / 2.0);

    vpi_shift = line[VPD] ? VCMD_SHIFT : 0.0;

    if (!SEL && !TST) col = 0.0;
    else if (TST) col = VP;

    // AUTO-ZERO
    // At AZC both halves of CF float with v0, and CFB keeps its share for the first step.
    if (line[AZO]) begin
      if (line[AZX]) x_base = col;
      else if (line[AZV]) begin
        if (line[FA] || line[FBX] || line[FBO]) model_error("CF in the loop while X is re-zeroed");
        if (!line[SO]) model_error("CS off OUT during AZC");
        if (x_base != VCM) cfb = v;
        x_base = VCM;
      end
      if (line[FA]) v = 0.0;
    end

    // CF cleared on VCM while X-OUT closes the loop
    if (line[CLR]) begin
      if (!(line[FAV] && line[FBV] && line[DZ]) || line[FA] || line[FBX]) model_error("CF not cleared on VCM");
      v = 0.0;
    end

    // INTEGRATION
    if (line[SA] && line[SB]) model_error("CS top plate on COL and X");
    else if (line[SA]) cs_top = col;
    else if (line[SB]) begin
      if (!(line[FA] && line[FBX] && line[FBO])) model_error("charge transfer without CF");
      v += CS_OVER_CF * (x_level() - cs_top);
      cs_top = x_level();
    end

    // CYCLIC STEPS
    // With CFA alone in feedback the loop needs CS on OUT for its phase margin.
    if (line[FA] && !line[FBX] && !line[FBO] && !line[FBV] && !line[AZO] && !line[SO])
      model_error("CFA alone in feedback without CS on OUT");

    if (line[FA] && line[FBV] && line[FBO] && !line[FBX]) begin
      if (x_base != VCM) model_error("residue sampled with X away from VCM");
      cfb = v;
    end

    if (line[FA] && line[FBX] && !line[FBO] && !line[FBV]) begin
      case ({line[DP], line[DZ], line[DN]})
        3'b100:  v = v + cfb - VR;
        3'b010:  v = v + cfb;
        3'b001:  v = v + cfb + VR;
        default: model_error("amplify phase without exactly one DAC level");
      endcase
    end
  end

  // COMPARATORS
  // Strobes shorter than 1 ns are not taken and are counted apart as runts.
  int strobes_h = 0, strobes_l = 0, runts = 0;

  always @(posedge line[CKH]) begin
    real inn;
    #1;
    if (!line[CKH]) runts++;
    else begin
      strobes_h++;
      #1;
      if (line[HCOL] && !line[HREF]) inn = col;
      else if (line[HREF] && !line[HCOL]) inn = VREFH;
      else begin
        model_error("comparator H input not selected");
        inn = VCM;
      end
      CMPH = out_level() > inn;
    end
  end

  always @(posedge line[CKL]) begin
    #1;
    if (!line[CKL]) runts++;
    else begin
      strobes_l++;
      #1;
      CMPL = out_level() > VREFL;
    end
  end

  // CHECK BOOKKEEPING
  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%s  %-24s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic int unknown_bits(input logic [39:0] value);
    int n = 0;
    for (int i = 0; i < 40; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  // CONFLICT MONITOR
  int conflicts = 0;

  // Icarus 13 miscounts $countones over a concatenation indexed by localparam ints
  // (it returned 7 for two bits), so the pairs are summed as integers.
  function automatic int high(input logic [20:0] e, input int a, input int b,
                              input int c = -1, input int d = -1);
    return int'(e[a]) + int'(e[b]) + (c >= 0 ? int'(e[c]) : 0) + (d >= 0 ? int'(e[d]) : 0);
  endfunction

  function automatic int conflict_count(input logic [20:0] e);
    int n = 0;
    if (high(e, SA, SB, SO) > 1) n++;
    if (high(e, FA, FAV) > 1) n++;
    if (high(e, FBX, FBV) > 1) n++;
    if (high(e, FBO, DP, DZ, DN) > 1) n++;
    if (high(e, VPC, VPD) > 1) n++;
    if (high(e, HCOL, HREF) > 1) n++;
    if (high(e, AZX, AZV, CLR) > 1) n++;
    if ($isunknown(e)) n++;
    return n;
  endfunction

  bit monitor_on = 0;

  always @(CLK) if (monitor_on) begin
    #5;
    if (conflict_count(line) > 0) begin
      conflicts++;
      if (conflicts <= 5) $display("conflict: lines %b at %0t", line, $realtime);
    end
  end

  // PHASE SELECTION
  // While CLK is high every line must show the enables loaded at the falling edge, and while
  // it is low those loaded at the rising edge, with DP, DZ and DN from the comparators as the
  // falling edge found them. It is checked just after each edge and just before the next.
  int selection_errors = 0;
  logic [20:0] low_enables;

  always @(negedge CLK) begin
    low_enables = dut.phase2;
    low_enables[DP] = dut.amplify && CMPH;
    low_enables[DZ] = (dut.amplify && !CMPH && CMPL) || dut.phase2[DZ];
    low_enables[DN] = dut.amplify && !CMPH && !CMPL;
  end

  task automatic check_selection();
    logic [20:0] expected = CLK ? dut.phase1 : low_enables;
    if (line !== expected) begin
      selection_errors++;
      if (selection_errors <= 5)
        $display("selection: lines %b, expected %b at %0t", line, expected, $realtime);
    end
  endtask

  always @(CLK) if (monitor_on) begin
    #1 check_selection();
    #(HALF - 2.0) check_selection();
  end

  // ROW OBSERVATION
  realtime t_rst_fall, t_azr_end;
  int      int_clocks;
  bit      in_row = 0;
  bit      pixel_touched, tst_dropped, sel_dropped, valid_early;

  always @(negedge RST) if (in_row) t_rst_fall = $realtime;
  always @(negedge line[AZO]) if (in_row && t_azr_end == 0) t_azr_end = $realtime;
  always @(posedge line[SB]) if (in_row) int_clocks++;

  always @(negedge CLK) if (in_row) begin
    if (RST || TX || SEL) pixel_touched = 1;
    if (!TST) tst_dropped = 1;
    if (!SEL) sel_dropped = 1;
  end

  // ROW RESULTS
  bit                 row_ended;
  logic signed [12:0] row_code;
  logic               row_gain16;
  int                 row_clocks;
  int                 row_strobes_h, row_strobes_l;
  real                row_rst_margin;

  task automatic run_row(input real d, input logic [1:0] force_gain, input logic test,
                         input int start_pulses);
    int clocks = 0;
    dcds = d;
    FORCE_GAIN = force_gain;
    TEST = test;
    @(negedge CLK);
    START = 1'b1;
    @(posedge CLK);
    t_rst_fall = 0;
    t_azr_end = 0;
    int_clocks = 0;
    strobes_h = 0;
    strobes_l = 0;
    pixel_touched = 0;
    tst_dropped = 0;
    sel_dropped = 0;
    valid_early = 0;
    in_row = 1;
    #1;
    if (VALID !== 1'b0) valid_early = 1;
    @(negedge CLK);
    START = 1'b0;
    row_ended = 0;
    while (clocks < 60) begin
      @(posedge CLK);
      clocks++;
      #1;
      if (VALID === 1'b1) begin
        row_ended = 1;
        break;
      end
      if (VALID !== 1'b0) valid_early = 1;
      if (start_pulses > 0 && clocks % 5 == 2) begin
        fork
          begin
            @(negedge CLK);
            START = 1'b1;
            @(negedge CLK);
            START = 1'b0;
          end
        join_none
        start_pulses--;
      end
    end
    in_row = 0;
    row_code = CODE;
    row_gain16 = GAIN16;
    row_clocks = clocks;
    row_strobes_h = strobes_h;
    row_strobes_l = strobes_l;
    row_rst_margin = (t_azr_end - t_rst_fall) / (2.0 * HALF);

    // VALID must hold until the next START
    repeat (3) @(posedge CLK);
    #1;
    if (VALID !== 1'b1 || CODE !== row_code) row_ended = 0;
  endtask

  // ROW SUMMARIES
  int  pixel_rows = 0;
  int  rst_order_failures = 0;
  real rst_margin_min = 1.0e9;
  int  valid_failures = 0;

  function automatic string gain_name(input logic g);
    return g === 1'b1 ? "16x" : g === 1'b0 ? "1x" : "?";
  endfunction

  function automatic bit near(input logic signed [12:0] code, input int expected, input int tolerance);
    return !$isunknown(code) && code >= expected - tolerance && code <= expected + tolerance;
  endfunction

  task automatic code_case(input string name, input real d, input logic [1:0] fg,
                           input logic gain_expected, input int code_expected, input int tolerance);
    bit ok;
    run_row(d, fg, 1'b0, 0);
    pixel_rows++;

    if (row_rst_margin < rst_margin_min) rst_margin_min = row_rst_margin;
    if (t_rst_fall == 0 || row_rst_margin < 1.0) rst_order_failures++;
    if (valid_early || !row_ended) valid_failures++;

    ok = row_ended && row_gain16 === gain_expected && !sel_dropped
         && row_clocks == (gain_expected ? 38 : 23) && int_clocks == (gain_expected ? 16 : 1)
         && row_strobes_h == 14 && row_strobes_l == 13
         && near(row_code, code_expected, tolerance);
    report(name, ok,
           $sformatf("D %+.4f V  fg %b  gain %s (expect %s)  code %0d (expect %0d +- %0d)  clocks %0d",
                     d, fg, gain_name(row_gain16), gain_name(gain_expected), row_code,
                     code_expected, tolerance, row_clocks));
  endtask

  function automatic int ideal_code(input real d, input logic g16);
    real c = (g16 ? 16.0 : 1.0) * d / LSB;
    if (c > 4095.0) return 4095;
    if (c < -4096.0) return -4096;
    return $rtoi(c < 0.0 ? c - 0.5 : c + 0.5);
  endfunction

  // CASES
  real        levels [0:2];
  logic [1:0] force_value;
  logic       gain_expected;
  int         n;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    levels[0] = 0.02;
    levels[1] = 0.3;
    levels[2] = 0.7;

    // RESET WITH UNKNOWN INPUTS
    // RST_N starts at x so that its fall at time 0 is an event for the asynchronous reset.
    RST_N = 1'b0;
    n = 0;
    #1 n += unknown_bits(outputs);
    repeat (4) begin
      @(CLK);
      #1 n += unknown_bits(outputs);
    end
    START = 1'b0;
    TEST = 1'b0;
    FORCE_GAIN = 2'b00;
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (6) begin
      @(CLK);
      #1 n += unknown_bits(outputs);
    end
    reset_unknowns += n;
    report("reset_known", n == 0 && VALID === 1'b0 && SEL === 1'b0,
           $sformatf("unknown output bits %0d, comparators unknown throughout", n));

    monitor_on = 1;

    // CODES
    // The digit sum cannot go below -4095 and the final comparison only adds, so -4095 is
    // the lowest code reached and the -4096 clamp never acts. A 1x row adds its pedestal back,
    // so its lowest code is -4095 + PEDESTAL.
    code_case("zero",              0.0,   2'b00, 1'b1, 0,     0);
    code_case("full_scale_pos",    0.8,   2'b00, 1'b0, 4095,  0);
    code_case("full_scale_neg",   -0.8,   2'b01, 1'b0, -4095 + PEDESTAL, 0);
    code_case("beyond_vr_pos",     1.0,   2'b00, 1'b0, 4095,  0);
    code_case("beyond_vr_neg",    -1.0,   2'b01, 1'b0, -4095 + PEDESTAL, 0);
    code_case("beyond_vr_neg_16x", -0.2,  2'b00, 1'b1, -4095, 0);
    code_case("sign_pos_300mv",    0.3,   2'b00, 1'b0, 1536,  1);
    code_case("sign_neg_300mv",   -0.3,   2'b01, 1'b0, -1536, 1);
    code_case("gain16_20mv",       0.02,  2'b00, 1'b1, 1638,  1);
    code_case("half_step_1001",    0.8 * 1001.5 / 4096.0, 2'b00, 1'b0, 1002, 1);

    // At 0.4 LSB every cyclic digit is 0 and only the final comparison sets the code. A 16x
    // row has no pedestal.
    code_case("final_comparison",  0.4 * LSB / 16.0, 2'b10, 1'b1, 1, 0);
    code_case("final_comparison_neg", -0.4 * LSB / 16.0, 2'b10, 1'b1, 0, 0);

    // GAIN DECISION
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 4; j++) begin
        force_value = j[1:0];
        case (force_value)
          2'b01:   gain_expected = 1'b0;
          2'b10:   gain_expected = 1'b1;
          default: gain_expected = levels[i] < VCMD_SHIFT;
        endcase
        code_case($sformatf("gain_%0dmv_fg%b", $rtoi(levels[i] * 1000.0 + 0.5), force_value),
                  levels[i], force_value, gain_expected, ideal_code(levels[i], gain_expected), 1);
      end
    end
    code_case("gain_edge_30mv", 0.030, 2'b00, 1'b1, ideal_code(0.030, 1'b1), 1);
    code_case("gain_edge_40mv", 0.040, 2'b00, 1'b0, ideal_code(0.040, 1'b0), 1);

    // FIXED CONSTANTS
    if (trim_of(1536, 1'b0) != 1514) $fatal(1, "trim_of is wrong");
    run_row(0.3, 2'b00, 1'b0, 0);
    report("trim_1x", CODE_TRIM === 13'(trim_of(row_code, 1'b0)),
           $sformatf("code %0d trimmed to %0d (expect %0d)", row_code, CODE_TRIM, trim_of(row_code, 1'b0)));
    run_row(0.02, 2'b00, 1'b0, 0);
    report("trim_16x", CODE_TRIM === 13'(trim_of(row_code, 1'b1)),
           $sformatf("code %0d trimmed to %0d (expect %0d)", row_code, CODE_TRIM, trim_of(row_code, 1'b1)));
    // at full scale the code before the clamp is 4096
    run_row(0.8, 2'b00, 1'b0, 0);
    report("trim_full_scale", CODE_TRIM === 13'(trim_of(4096, 1'b0)),
           $sformatf("code %0d trimmed to %0d (expect %0d)", row_code, CODE_TRIM, trim_of(4096, 1'b0)));

    // TEST INPUT
    run_row(0.3, 2'b00, 1'b1, 0);
    report("test_mode", row_ended && row_code === 13'sd0 && row_gain16 === 1'b1
                        && !pixel_touched && !tst_dropped,
           $sformatf("pixel lines %s, TST %s, code %0d (expect 0), gain %s",
                     pixel_touched ? "touched" : "low", tst_dropped ? "dropped" : "high",
                     row_code, gain_name(row_gain16)));
    run_row(0.3, 2'b00, 1'b0, 0);
    report("test_released", row_ended && near(row_code, 1536, 1) && pixel_touched && TST === 1'b0,
           $sformatf("normal row after a test row, code %0d", row_code));

    // START DURING A ROW
    run_row(0.02, 2'b00, 1'b0, 4);
    report("start_ignored", row_ended && row_clocks == 38 && near(row_code, 1638, 1),
           $sformatf("START pulsed 4 times in the row, clocks %0d, code %0d", row_clocks, row_code));

    // RESET IN THE MIDDLE OF A ROW
    fork
      run_row(0.3, 2'b00, 1'b0, 0);
      begin
        repeat (15) @(posedge CLK);
        #100 RST_N = 1'b0;
        #1 n = unknown_bits(outputs);
        if (line !== dut.REST || SEL !== 1'b0 || VALID !== 1'b0) n++;
        #300 RST_N = 1'b1;
      end
    join
    reset_unknowns += unknown_bits(outputs);
    run_row(0.3, 2'b00, 1'b0, 0);
    report("reset_in_row", n == 0 && row_ended && near(row_code, 1536, 1),
           $sformatf("outputs at idle %s, next row code %0d", n == 0 ? "yes" : "no", row_code));

    // SUMMARIES
    report("rst_before_azr_end", rst_order_failures == 0,
           $sformatf("%0d rows, smallest margin %.1f clocks (need 1)", pixel_rows, rst_margin_min));
    report("valid_window", valid_failures == 0,
           $sformatf("%0d of %0d rows with VALID wrong", valid_failures, pixel_rows));
    report("no_conflicts", conflicts == 0,
           $sformatf("%0d clock edges with a conflicting pair", conflicts));
    report("line_phases", selection_errors == 0,
           $sformatf("%0d half clocks with a line off its phase enables", selection_errors));
    report("column_model", model_errors == 0,
           $sformatf("%0d model errors, %0d runt strobes ignored", model_errors, runts));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
