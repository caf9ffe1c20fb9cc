// Short self-check of ovf_ctrl alone (RTL, Icarus): a behavioural lower counter stands in for
// the loop. Per frame it makes `npass` passes 5 ns apart after RAMP_RST falls, or holds
// LOOP_ACT high (over range). Checks: outputs known once EN has been low for a CLK edge, no
// VALID in the first two frames after EN rises, COUNT = +-min(npass, 511) with its VALID,
// no VALID in the frame where RANGE changed, COUNT = 0 and VALID low while EN is low.
// Prints "failures = N" and "unknown_outputs = N".
`timescale 1ns / 1ps

module ovf_ctrl_tb;
  logic CLK = 0, EN = 0, RANGE = 0, SIGN = 0, LOOP_ACT = 0;
  logic [2:0] q = 3'd0;
  logic EN_A, RANGE_A, RAMP_RST, TDC_EN, CNT_CLR, VALID;
  logic [9:0] COUNT;
  int failures = 0, unknowns = 0, valids = 0;
  int npass = 0;
  logic loop_over = 0;

  ovf_ctrl dut (.CLK, .EN, .RANGE, .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .SIGN, .LOOP_ACT,
                .EN_A, .RANGE_A, .RAMP_RST, .TDC_EN, .CNT_CLR, .COUNT, .VALID);

  always #500 CLK = ~CLK;  // 1 MHz

  // lower counter: cleared by CNT_CLR, counts passes while TDC_EN is high
  always @(posedge CNT_CLR) q <= 3'd0;
  always @(negedge RAMP_RST) if (EN_A) fork
    begin
      #300;  // T0 and the comparators
      if (loop_over) LOOP_ACT = 1;
      else for (int i = 0; i < npass && TDC_EN; i++) begin #5; q = q + 3'd1; end
    end
  join_none
  always @(posedge CNT_CLR) LOOP_ACT = 0;

  // unknown outputs after reset (reduction XOR is x if any bit is x or z)
  always @(posedge CLK) if (EN_A !== 1'bx && $time > 1000)
    if ((^{EN_A, RANGE_A, RAMP_RST, TDC_EN, CNT_CLR, COUNT, VALID}) === 1'bx) unknowns++;

  function automatic logic [9:0] expect_code(int n, logic s, logic over);
    int m = over ? 511 : (n > 511 ? 511 : n);
    return s ? 10'(m) : 10'(-m);
  endfunction

  task automatic frame_check(int n, logic s, logic over, logic expect_valid, string what);
    logic seen = 0;
    npass = n; SIGN = s; loop_over = over;
    wait (CNT_CLR === 1'b1); @(negedge CNT_CLR);
    repeat (45) begin
      @(posedge CLK); #1;
      if (VALID) begin
        seen = 1;
        if (COUNT !== expect_code(n, s, over)) begin
          failures++;
          $display("FAIL %s: COUNT %0d, expected %0d", what, $signed(COUNT),
                   $signed(expect_code(n, s, over)));
        end
      end
    end
    if (seen !== expect_valid) begin
      failures++;
      $display("FAIL %s: VALID seen %0d, expected %0d", what, seen, expect_valid);
    end
  endtask

  initial begin
    #3200 EN = 1;
    frame_check(100, 1, 0, 0, "frame 0 after EN");
    frame_check(100, 1, 0, 0, "frame 1 after EN");
    frame_check(202, 1, 0, 1, "+202");
    frame_check(202, 0, 0, 1, "-202");
    frame_check(0,   1, 0, 1, "zero");
    frame_check(205, 1, 0, 1, "+205 (Q2 high at the end)");
    frame_check(511, 1, 0, 1, "+511");
    frame_check(530, 0, 0, 1, "-530 wraps, saturates");
    frame_check(7,   0, 1, 1, "loop active at cycle 17");
    RANGE = 1;
    frame_check(50,  1, 0, 0, "RANGE change frame");  // taken at the next frame start
    if (RANGE_A !== 1'b1) begin failures++; $display("FAIL RANGE_A not taken"); end
    frame_check(50,  1, 0, 1, "after RANGE change");
    EN = 0; #2;
    if (COUNT !== 0 || VALID !== 0 || EN_A !== 0) begin
      failures++; $display("FAIL EN low: COUNT %0d VALID %b EN_A %b", COUNT, VALID, EN_A);
    end
    #5000;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end
endmodule
