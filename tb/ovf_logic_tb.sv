// Oveflux controller bench on the model
`timescale 1ns / 1ps

module ovf_logic_tb;
  logic CLK = 1'b0, EN = 1'b0, RANGE = 1'b0;
  logic EN_A, RANGE_A, RAMP_RST, TDC_EN, CNT_CLR, VALID;
  logic Q0, Q1, Q2, SIGN, LOOP_ACT;
  logic [9:0] COUNT;
  real field_mt = 0.0;

  ovf_ctrl ctrl (.CLK, .EN, .RANGE, .Q0, .Q1, .Q2, .SIGN, .LOOP_ACT,
                 .EN_A, .RANGE_A, .RAMP_RST, .TDC_EN, .CNT_CLR, .COUNT, .VALID);

  ovf_model model (.EN_A, .RANGE_A, .RAMP_RST, .TDC_EN, .CNT_CLR, .field_mt,
                   .Q0, .Q1, .Q2, .SIGN, .LOOP_ACT);

  always #500 CLK = ~CLK;  // 1 MHz

  localparam int VALID_CYCLE = 18;
  localparam int FRAME_CYCLES = 50;
  localparam int MAX_FRAMES = 60;

  int failures = 0;
  string suite;

  // model state at the last VALID
  bit frame_latched;
  int frame_passes;

  // checks
  function automatic void check(input bit ok, input string what, input string expected,
                                input string saw);
    if (ok) begin
      $display("PASS %s: expected %s, saw %s", what, expected, saw);
    end else begin
      failures++;
      $display("FAIL %s: expected %s, saw %s", what, expected, saw);
    end
  endfunction

  function automatic void check_int(input string what, input int expected, input int saw);
    check(expected == saw, what, $sformatf("%0d", expected), $sformatf("%0d", saw));
  endfunction

  // Give the code the model's own passes call for: the sign of the field, and 511 for a latched
  // loop or more than 511 passes.
  function automatic int expected_code(input real field);
    int magnitude;
    magnitude = model.latched ? 511 : (model.passes > 511 ? 511 : model.passes);
    return field > 0.0 ? magnitude : -magnitude;
  endfunction

  // Convert one field in the frame that starts now, then wait for the next frame. The frame
  // must give exactly one VALID, at cycle 18, or none when valid_frame is 0.
  task automatic frame(input real field, input bit valid_frame, input string what,
                       output int code);
    int valids, valid_at, expected;
    field_mt = field;
    valids = 0;
    valid_at = -1;
    code = 0;
    expected = 0;
    for (int c = 0; c < FRAME_CYCLES; c++) begin
      @(negedge CLK);
      if (VALID !== 1'b0) begin
        valids++;
        valid_at = c;
        code = $signed(COUNT);
        expected = expected_code(field);
        frame_latched = model.latched;
        frame_passes = model.passes;
      end
    end
    if (valid_frame) begin
      check(valids == 1 && valid_at == VALID_CYCLE, {what, ", VALID"},
            $sformatf("1 at cycle %0d", VALID_CYCLE),
            $sformatf("%0d at cycle %0d", valids, valid_at));
      check_int({what, ", code"}, expected, code);
    end else begin
      check_int({what, ", VALID count"}, 0, valids);
    end
    @(posedge CNT_CLR);
  endtask

  // Raise EN and expect two frames without VALID; return at the start of the third.
  task automatic enable(input string what);
    int valids;
    EN = 1'b1;
    valids = 0;
    fork : settle
      forever @(posedge VALID) valids++;
    join_none
    repeat (2) @(posedge CNT_CLR);
    disable settle;
    check_int({what, ", VALIDs in the two settling frames"}, 0, valids);
  endtask

  // Drop EN at cycle 3 of the frame that starts now, while the loop counts.
  task automatic disable_mid_frame(input real field, input string what);
    string rest;
    field_mt = field;
    repeat (4) @(negedge CLK);
    check(LOOP_ACT === 1'b1, {what, ", loop running at cycle 3"}, "LOOP_ACT 1",
          $sformatf("LOOP_ACT %b", LOOP_ACT));
    EN = 1'b0;
    #1;
    rest = $sformatf("EN_A %b VALID %b COUNT %0d RAMP_RST %b TDC_EN %b CNT_CLR %b SIGN %b LOOP_ACT %b",
                     EN_A, VALID, COUNT, RAMP_RST, TDC_EN, CNT_CLR, SIGN, LOOP_ACT);
    check(EN_A === 1'b0 && VALID === 1'b0 && COUNT === 10'd0 && RAMP_RST === 1'b1 &&
          TDC_EN === 1'b0 && CNT_CLR === 1'b1 && SIGN === 1'b0 && LOOP_ACT === 1'b0,
          {what, ", at rest with EN low"},
          "EN_A 0 VALID 0 COUNT 0 RAMP_RST 1 TDC_EN 0 CNT_CLR 1 SIGN 0 LOOP_ACT 0", rest);
    repeat (5) @(posedge CLK);
  endtask

  // Check that the model itself reached the case that the last frame stands for
  function automatic void check_case(input string what, input bit latched, input int min_passes);
    string expected;
    if (latched) expected = "latched 1";
    else expected = $sformatf("latched 0, over %0d passes", min_passes);
    check(frame_latched == latched && (latched || frame_passes > min_passes),
          {what, ", model case"}, expected,
          $sformatf("latched %0d, %0d passes", frame_latched, frame_passes));
  endfunction

  initial begin
    int code, code_p10, code_m10, code_p1;

    if (!$value$plusargs("suite=%s", suite)) suite = "main";

    // Stop by simulated time
    fork
      begin
        #(MAX_FRAMES * FRAME_CYCLES * 1000.0);
        $display("ERROR ovf_logic_tb: no end after %0d frames", MAX_FRAMES);
        $fatal(1);
      end
    join_none

    // Start with EN low for a few clocks
    repeat (4) @(posedge CLK);
    enable("start");

    if (suite == "main") begin
      // range 0, both signs
      frame(10.0, 1, "+10 mT, range 0", code_p10);
      frame(-10.0, 1, "-10 mT, range 0", code_m10);
      check_int("-10 mT mirrors +10 mT", -code_p10, code_m10);
      frame(3.7, 1, "+3.7 mT, range 0", code);
      frame(-0.4, 1, "-0.4 mT, range 0", code);

      // saturation on LOOP_ACT
      frame(40.0, 1, "+40 mT, range 0, latched", code);
      check_case("+40 mT", 1, 0);
      frame(-40.0, 1, "-40 mT, range 0, latched", code);
      check_case("-40 mT", 1, 0);

      // RANGE change: taken at the next frame start, which gives no VALID
      fork
        begin
          repeat (10) @(posedge CLK);
          RANGE = 1'b1;
        end
      join_none
      frame(2.0, 1, "+2 mT, RANGE pin rises mid-frame", code);
      frame(1.0, 0, "+1 mT, frame of the RANGE change", code);
      check(RANGE_A === 1'b1, "RANGE_A after the change", "1", $sformatf("%b", RANGE_A));
      frame(1.0, 1, "+1 mT, range 1", code_p1);
      check_int("+1 mT on range 1 against +10 mT on range 0", code_p10, code_p1);
      frame(-1.0, 1, "-1 mT, range 1", code);
      frame(0.25, 1, "+0.25 mT, range 1", code);
      frame(5.0, 1, "+5 mT, range 1, latched", code);
      check_case("+5 mT", 1, 0);

      // EN falls mid-frame and rises again
      disable_mid_frame(1.0, "EN low mid-frame");
      enable("EN again");
      check(RANGE_A === 1'b1, "RANGE_A after EN again", "1", $sformatf("%b", RANGE_A));
      frame(0.5, 1, "+0.5 mT after EN again", code);
      frame(-0.5, 1, "-0.5 mT after EN again", code);

      // back to range 0
      RANGE = 1'b0;
      frame(-10.0, 1, "-10 mT, RANGE pin falls", code);
      frame(-10.0, 0, "-10 mT, frame of the RANGE change", code);
      frame(-10.0, 1, "-10 mT, range 0 again", code);
      check_int("-10 mT on range 0 again", code_m10, code);
    end else if (suite == "overflow") begin
      // saturation on the upper counter's overflow, without a latch
      frame(10.0, 1, "+10 mT, range 0", code);
      frame(25.0, 1, "+25 mT, range 0, upper counter overflows", code);
      check_case("+25 mT", 0, 511);
      frame(-25.0, 1, "-25 mT, range 0, upper counter overflows", code);
      check_case("-25 mT", 0, 511);
    end else begin
      $display("ERROR ovf_logic_tb: unknown +suite=%s", suite);
      $fatal(1);
    end

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
