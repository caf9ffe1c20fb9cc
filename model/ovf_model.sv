// Oveflux analog part, real-number model
`timescale 1ns / 1ps

module ovf_model (
    input  logic EN_A,
    input  logic RANGE_A,
    input  logic RAMP_RST,
    input  logic TDC_EN,
    input  logic CNT_CLR,
    input  real  field_mt,
    output logic Q0,
    output logic Q1,
    output logic Q2,
    output logic SIGN,
    output logic LOOP_ACT
);

  // parameters, SI units
  real sens_v_per_mt, vos_v, gain_r0, gain_r1;
  real gm_k1, gm_k3, gm_xmax;
  real ramp_ca_f, ramp_cb_f, ramp_ia_a, ramp_ib_a, vref_v;
  real comp_d0a_s, comp_d0b_s, comp_d1_v, ped_s;
  real loop_s, w_latch_s;
  localparam int MAX_KNOTS = 64;
  int  loop_knots;
  real loop_w[MAX_KNOTS], loop_a[MAX_KNOTS];

  // this frame, for benches
  real x, t_a, t_b, w_in;
  int  passes;
  bit  latched;

  // Read one parameter from +NAME=VALUE. A missing, garbled or out-of-range value stops the
  // run because a default would pass a wrong model silently.
  function automatic real param(input string name, input bit positive);
    string text, rest;
    real value;
    int n;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("ERROR ovf_model: parameter %s is missing (+%s=VALUE)", name, name);
      $fatal(1);
    end
    rest = "";
    n = $sscanf(text, "%f%s", value, rest);
    if (n != 1 || value != value || value - value != 0.0) begin
      $display("ERROR ovf_model: parameter %s = '%s' is not a finite number", name, text);
      $fatal(1);
    end
    if (positive && !(value > 0.0)) begin
      $display("ERROR ovf_model: parameter %s = %g must be positive", name, value);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin : read
    real knots;
    sens_v_per_mt = param("sens_v_per_mt", 0);
    vos_v         = param("vos_v", 0);
    gain_r0       = param("gain_r0", 1);
    gain_r1       = param("gain_r1", 1);
    gm_k1         = param("gm_k1", 0);
    gm_k3         = param("gm_k3", 0);
    gm_xmax       = param("gm_xmax", 1);
    ramp_ca_f     = param("ramp_ca_f", 1);
    ramp_cb_f     = param("ramp_cb_f", 1);
    ramp_ia_a     = param("ramp_ia_a", 1);
    ramp_ib_a     = param("ramp_ib_a", 1);
    vref_v        = param("vref_v", 1);
    comp_d0a_s    = param("comp_d0a_s", 0);
    comp_d0b_s    = param("comp_d0b_s", 0);
    comp_d1_v     = param("comp_d1_v", 0);
    ped_s         = param("ped_s", 0);
    loop_s        = param("loop_s", 1);
    w_latch_s     = param("w_latch_s", 1);
    knots         = param("loop_knots", 1);
    loop_knots    = int'(knots);
    if (loop_knots < 2 || loop_knots > MAX_KNOTS || real'(loop_knots) != knots) begin
      $display("ERROR ovf_model: parameter loop_knots must be a whole number from 2 to %0d",
               MAX_KNOTS);
      $fatal(1);
    end
    for (int j = 0; j < loop_knots; j++) begin
      loop_w[j] = param($sformatf("loop_w%02d_s", j), 1);
      loop_a[j] = param($sformatf("loop_a%02d", j), 0);
      // the table must rise, or a wider pulse would count less
      if (j > 0 && !(loop_w[j] > loop_w[j-1] && loop_a[j] > loop_a[j-1])) begin
        $display("ERROR ovf_model: loop knot %0d (%g s, %g) does not lie above knot %0d",
                 j, loop_w[j], loop_a[j], j - 1);
        $fatal(1);
      end
    end
    // Keep gm_xmax below 1 so that neither ramp current reaches zero.
    if (gm_xmax >= 1.0) begin
      $display("ERROR ovf_model: parameter gm_xmax = %g must be below 1", gm_xmax);
      $fatal(1);
    end
  end

  // sensor and amplifier
  function automatic real amp_out_v(input real b_mt, input logic range_a);
    real gain;
    gain = range_a ? gain_r1 : gain_r0;
    return gain * (sens_v_per_mt * b_mt + vos_v);
  endfunction

  // transconductor split, x = di/I
  // Beyond the cubic's turning point the input is held there: the fit would fold back, and the
  // transconductor does not.
  function automatic real split(input real v);
    real v_turn, xs;
    if (gm_k1 * gm_k3 < 0.0) begin
      v_turn = $sqrt(-gm_k1 / (3.0 * gm_k3));
      if (v > v_turn) v = v_turn;
      if (v < -v_turn) v = -v_turn;
    end
    xs = gm_k1 * v + gm_k3 * v * v * v;
    if (xs > gm_xmax) xs = gm_xmax;
    if (xs < -gm_xmax) xs = -gm_xmax;
    return xs;
  endfunction

  // ramp and comparator, trip time after RAMP_RST falls
  function automatic real trip_s(input real c_f, input real i_a, input real d0_s);
    real slope;
    slope = i_a / c_f;
    return c_f * vref_v / i_a + d0_s + comp_d1_v / slope;
  endfunction

  // loop: passes ahead of its end against width
  // Straight lines between the knots of the long run, and the end segments' slopes beyond them;
  // the shrink per pass at width u is the reciprocal of the slope there.
  function automatic real passes_ahead(input real u);
    int j;
    j = 1;
    while (j < loop_knots - 1 && u > loop_w[j]) j++;
    return loop_a[j-1] + (u - loop_w[j-1]) * (loop_a[j] - loop_a[j-1]) / (loop_w[j] - loop_w[j-1]);
  endfunction

  // counter and loop at rest
  initial begin
    {Q2, Q1, Q0} = 3'b000;
    SIGN = 1'b0;
    LOOP_ACT = 1'b0;
    passes = 0;
    latched = 1'b0;
  end

  always @(posedge CNT_CLR) begin
    {Q2, Q1, Q0} = 3'b000;
    passes = 0;
    latched = 1'b0;
  end

  // ripple counter, one falling CNT edge a pass
  task automatic count_pass;
    if (CNT_CLR !== 1'b0) return;
    passes++;
    Q0 = !Q0;
    if (!Q0) begin
      Q1 = !Q1;
      if (!Q1) Q2 = !Q2;
    end
  endtask

  // ramps, comparators and pulse former
  event pulse_in;

  always @(negedge RAMP_RST)
    if (EN_A === 1'b1) begin : ramps
      real t_first;
      x   = split(amp_out_v(field_mt, RANGE_A));
      t_a = trip_s(ramp_ca_f, ramp_ia_a * (1.0 + x), comp_d0a_s);
      t_b = trip_s(ramp_cb_f, ramp_ib_a * (1.0 - x), comp_d0b_s);
      w_in = (t_a > t_b ? t_a - t_b : t_b - t_a) + ped_s;
      t_first = t_a < t_b ? t_a : t_b;
      if (t_first < 0.0) begin
        $display("ERROR ovf_model: a comparator trips %g s before the ramps start", t_first);
        $fatal(1);
      end
      #(t_first * 1e9) SIGN = (t_a < t_b);
      #((w_in - ped_s) * 1e9) -> pulse_in;
    end

  always @(posedge RAMP_RST or negedge EN_A) begin
    disable ramps;
    SIGN = 1'b0;
  end

  // pulse-shrinking loop
  always @(pulse_in)
    if (TDC_EN === 1'b1 && EN_A === 1'b1) begin : loop
      real u;
      int n;

      // every pass ahead of the loop's end is counted; a loop still running after 1 ms is taken
      // as latched
      u = passes_ahead(w_in);
      n = u > 0.0 ? int'($ceil(u)) : 0;
      latched = (w_in >= w_latch_s) || n * loop_s > 1e-3;

      LOOP_ACT = 1'b1;
      if (latched) begin
        wait (TDC_EN !== 1'b1 || EN_A !== 1'b1);
      end else begin
        for (int k = 0; k < n; k++) begin
          if (k > 0) #(loop_s * 1e9);
          count_pass();
        end
        #(loop_s * 1e9) LOOP_ACT = 1'b0;
      end
    end

  always @(negedge TDC_EN or negedge EN_A) begin
    disable loop;
    LOOP_ACT = 1'b0;
  end

endmodule
