// Oveflux controller reset test
`timescale 1ns / 1ps

module ovf_reset_tb;
  logic CLK = 1'b0, EN = 1'b0, RANGE = 1'b1;
  logic Q0 = 1'b1, Q1 = 1'b0, Q2 = 1'b1, SIGN = 1'b1, LOOP_ACT = 1'b0;
  logic EN_A, RANGE_A, RAMP_RST, TDC_EN, CNT_CLR, VALID;
  logic [9:0] COUNT;

  ovf_ctrl ctrl (.CLK, .EN, .RANGE, .Q0, .Q1, .Q2, .SIGN, .LOOP_ACT,
                 .EN_A, .RANGE_A, .RAMP_RST, .TDC_EN, .CNT_CLR, .COUNT, .VALID);

  always #500 CLK = ~CLK;  // 1 MHz

  localparam int EN_LOW_CYCLES = 4;
  localparam int EN_HIGH_CYCLES = 200;  // four frames

  int unknowns = 0;

  // Count the outputs with an X or Z bit
  function automatic int unknown_now();
    int n;
    n = 0;
    if ($isunknown(EN_A)) n++;
    if ($isunknown(RANGE_A)) n++;
    if ($isunknown(RAMP_RST)) n++;
    if ($isunknown(TDC_EN)) n++;
    if ($isunknown(CNT_CLR)) n++;
    if ($isunknown(COUNT)) n++;
    if ($isunknown(VALID)) n++;
    return n;
  endfunction

  initial begin
    // The first edge with EN low is the reset; count from the clock after it
    @(posedge CLK);
    $display("EN low for %0d clocks", EN_LOW_CYCLES);
    repeat (EN_LOW_CYCLES) begin
      @(negedge CLK);
      unknowns += unknown_now();
    end

    EN = 1'b1;
    $display("EN high for %0d clocks", EN_HIGH_CYCLES);
    repeat (EN_HIGH_CYCLES) begin
      @(negedge CLK);
      unknowns += unknown_now();
    end

    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end
endmodule
