// Oveflux conversion runner on the model
`timescale 1ns / 1ps

module ovf_conv_tb;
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

  localparam realtime FRAME_NS = 50_000.0;
  localparam int MAX_FIELDS = 100_000;

  int nfield, range_sel;
  real fields[];

  function automatic void fail(input string what);
    $display("ERROR ovf_conv_tb: %s", what);
    $fatal(1);
  endfunction

  function automatic real number_arg(input string name);
    string text, rest;
    real value;
    int n;
    if (!$value$plusargs({name, "=%s"}, text)) fail({"+", name, " is missing"});
    rest = "";
    n = $sscanf(text, "%f%s", value, rest);
    if (n != 1 || value != value || value - value != 0.0)
      fail({"+", name, "=", text, " is not a finite number"});
    return value;
  endfunction

  function automatic int int_arg(input string name, input int lo, input int hi);
    real value;
    value = number_arg(name);
    if (value != $rtoi(value) || value < lo || value > hi)
      fail($sformatf("+%s=%g must be a whole number from %0d to %0d", name, value, lo, hi));
    return $rtoi(value);
  endfunction

  initial begin
    bit seen;

    // Read the fields
    range_sel = int_arg("range", 0, 1);
    nfield = int_arg("nfield", 1, MAX_FIELDS);
    fields = new[nfield];
    foreach (fields[k]) fields[k] = number_arg($sformatf("field%0d", k));

    // Stop by simulated time, a few frames past the last field
    fork
      begin
        #((nfield + 4) * FRAME_NS);
        fail($sformatf("no end after %0d frames", nfield + 4));
      end
    join_none

    // Start, then let two frames settle
    RANGE = range_sel[0];
    repeat (4) @(posedge CLK);
    EN = 1'b1;
    repeat (2) @(posedge CNT_CLR);

    // One frame a field
    for (int k = 0; k < nfield; k++) begin
      if (k > 0) @(posedge CNT_CLR);
      field_mt = fields[k];
      seen = 1'b0;
      for (int c = 0; c < 40 && !seen; c++) begin
        @(negedge CLK);
        if (VALID === 1'b1) begin
          $display("code %0d = %0d", k, $signed(COUNT));
          seen = 1'b1;
        end
      end
      if (!seen) fail($sformatf("no VALID in the frame of field %0d", k));
    end
    $finish;
  end
endmodule
