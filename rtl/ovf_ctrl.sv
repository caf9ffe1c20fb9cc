// ovf_ctrl: Oveflux conversion controller.
//
// Frame of 50 CLK cycles (CLK = 1 MHz, 20 kS/s). Cycle k starts at the k-th rising edge of the
// frame; every output to the analog side is a flop, so none can glitch.
//   0      CNT_CLR high (lower and upper counters, polarity flops), RAMP_RST high, TDC_EN low
//   1      CNT_CLR low, TDC_EN high
//   2      RAMP_RST low: the ramps rise and the pulse enters the loop
//   2..16  the loop counts
//   17     LOOP_ACT sampled at the edge that drops TDC_EN (a loop still active is over range)
//   18     SIGN and {upper, Q2, Q1, Q0} latched into COUNT, VALID high for this cycle;
//          RAMP_RST high again from cycle 19
//   19..49 idle
// The upper counter (6 bits) and its sticky overflow run in the CNT_CLK (= Q2) domain, on its
// falling edge, cleared by CNT_CLR. Q2 edges come ns apart during a count, so they cannot be
// sampled in the CLK domain. Q0..Q2, SIGN and the upper counter are read at cycle 18, a full
// cycle after TDC_EN fell, when the loop is at rest and none of them moves (quasi-static).
// LOOP_ACT is sampled at cycle 17 and used at cycle 18: one cycle to resolve metastability.
//
// EN is the reset: EN low clears every flop at once (asynchronous assertion) and the release
// passes a two-flop synchroniser. While EN is low: EN_A low, COUNT = 0, VALID low, and the
// analog controls rest in their cycle-0 state. After EN rises the first two frames give no
// VALID (reference and amplifier settle). RANGE passes its own two-flop synchroniser and is
// taken at a frame start; a frame whose RANGE_A changed gives no VALID.
// No power-on reset is needed beyond EN: the top level holds EN low at power-up.
`timescale 1ns / 1ps

module ovf_ctrl (
    input  logic       CLK,       // 1 MHz
    input  logic       EN,        // asynchronous pin, active high; low = reset
    input  logic       RANGE,     // asynchronous pin; taken at a frame start
    input  logic       Q0,        // lower count, read at cycle 18
    input  logic       Q1,
    input  logic       Q2,        // lower count MSB = CNT_CLK; upper counter on its falling edge
    input  logic       SIGN,      // polarity, read at cycle 18; 1 = positive field
    input  logic       LOOP_ACT,  // loop not at rest; sampled at cycle 17
    output logic       EN_A,      // analog enable (bias)
    output logic       RANGE_A,   // amplifier gain select (1 = gain 10)
    output logic       RAMP_RST,  // high holds both ramps at VSS
    output logic       TDC_EN,    // high lets the loop run
    output logic       CNT_CLR,   // high clears the lower and upper counters
    output logic [9:0] COUNT,     // two's complement, saturating at +-511
    output logic       VALID      // one CLK cycle high per new COUNT
);

  localparam logic [5:0] LAST = 6'd49;  // frame length - 1

  // ---- reset: EN asserts at once, releases through two flops ----
  logic en_m, rst_n;
  always_ff @(posedge CLK or negedge EN)
    if (!EN) {rst_n, en_m} <= 2'b00;
    else     {rst_n, en_m} <= {en_m, 1'b1};
  assign EN_A = rst_n;

  // ---- RANGE synchroniser ----
  logic rg_m, rg_s;
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) {rg_s, rg_m} <= 2'b00;
    else        {rg_s, rg_m} <= {rg_m, RANGE};

  // ---- frame timer and registered controls ----
  logic [5:0] cyc, cyc_nx;
  assign cyc_nx = (cyc == LAST) ? 6'd0 : cyc + 6'd1;

  logic       loop_sat;      // LOOP_ACT seen at cycle 17
  logic [1:0] settle;        // frames since EN rose, saturating at 2
  logic       rg_chg;        // RANGE_A changed at this frame's start
  logic       sat;
  logic [5:0] upper;
  logic       ovf;
  logic [8:0] mag;

  assign sat = loop_sat | ovf;
  assign mag = sat ? 9'd511 : {upper, Q2, Q1, Q0};

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      cyc      <= 6'd0;
      CNT_CLR  <= 1'b1;   // reset state = cycle 0
      RAMP_RST <= 1'b1;
      TDC_EN   <= 1'b0;
      RANGE_A  <= 1'b0;
      rg_chg   <= 1'b0;
      settle   <= 2'd0;
      loop_sat <= 1'b0;
      COUNT    <= 10'd0;
      VALID    <= 1'b0;
    end else begin
      cyc      <= cyc_nx;
      CNT_CLR  <= (cyc_nx == 6'd0);
      TDC_EN   <= (cyc_nx >= 6'd1) && (cyc_nx <= 6'd16);
      RAMP_RST <= !((cyc_nx >= 6'd2) && (cyc_nx <= 6'd18));
      if (cyc_nx == 6'd0) begin                  // frame start
        RANGE_A <= rg_s;
        rg_chg  <= (rg_s != RANGE_A);
        if (settle != 2'd2) settle <= settle + 2'd1;
      end
      if (cyc_nx == 6'd17) loop_sat <= LOOP_ACT;
      VALID <= 1'b0;
      if (cyc_nx == 6'd18 && settle == 2'd2 && !rg_chg) begin
        COUNT <= SIGN ? {1'b0, mag} : -{1'b0, mag};
        VALID <= 1'b1;
      end
    end

`ifndef SYNTHESIS
  // ---- bench start state, simulation only ----
  // With the plusarg +ovf_running (and +ovf_range=0|1), the controller starts as if EN had been
  // high for more than two frames with RANGE at that level, at the last cycle of a frame: the
  // first CLK edge starts frame 0. With +ovf_idle=N it starts N cycles earlier in the idle part
  // of the frame, so that the analog blocks settle first. The conv benches start this way from
  // the analog operating point; EN's own start-up (reset, synchronisers, two frames without
  // VALID) is the logic bench's.
  int start_range, idle;
  initial
    if ($test$plusargs("ovf_running")) begin
      if (!$value$plusargs("ovf_range=%d", start_range)) start_range = 0;
      if (!$value$plusargs("ovf_idle=%d", idle)) idle = 0;
      {rst_n, en_m} = 2'b11;
      {rg_s, rg_m}  = {2{start_range[0]}};
      cyc      = LAST - 6'(idle);
      CNT_CLR  = 1'b0;
      RAMP_RST = 1'b1;
      TDC_EN   = 1'b0;
      RANGE_A  = start_range[0];
      rg_chg   = 1'b0;
      settle   = 2'd2;
      loop_sat = 1'b0;
      COUNT    = 10'd0;
      VALID    = 1'b0;
      upper    = 6'd0;
      ovf      = 1'b0;
    end
`endif

  // ---- upper counter: CNT_CLK (Q2) domain, falling edge, cleared by CNT_CLR ----
  // Counts wrap past 63; the sticky ovf then saturates the magnitude to 511.
  always_ff @(negedge Q2 or posedge CNT_CLR)
    if (CNT_CLR) begin
      upper <= 6'd0;
      ovf   <= 1'b0;
    end else if (!ovf) begin
      {ovf, upper} <= {1'b0, upper} + 7'd1;
    end

endmodule
