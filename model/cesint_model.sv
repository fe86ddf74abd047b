// cesint analog path model
`timescale 1ns / 1ps

module cesint_model #(
  // integrating node
  parameter real C_NODE_PF    = 2.529,
  parameter real C_SP_PF      = 0.4189,
  parameter real VSP_V        = 0.94,
  parameter real V_RESET_V    = 1.110,
  parameter real I_COND_UA    = 2.0,
  parameter real PD_FLOOR_V   = 0.0,
  // follower, select switch and sink
  parameter real GAIN         = 0.852,
  parameter real COL_RESET_V  = 1.007,
  parameter real COL_MIN_V    = 0.077,
  parameter real TAU_NS       = 8.38,
  parameter real I_SINK_UA    = 4.88,
  parameter real C_COL_PF     = 1.043,
  // comparator and trim: each bit's weight against mid-scale, and HALF's,
  // binary in STEP_MV unless the block runs give them
  parameter real OFFSET_MV    = 0.0,
  parameter real STEP_MV      = 1.099,
  parameter real W0_MV        = STEP_MV,
  parameter real W1_MV        = 2.0 * STEP_MV,
  parameter real W2_MV        = 4.0 * STEP_MV,
  parameter real W3_MV        = 8.0 * STEP_MV,
  parameter real W4_MV        = 16.0 * STEP_MV,
  parameter real W5_MV        = 32.0 * STEP_MV,
  parameter real W_HALF_MV    = -0.5 * STEP_MV,
  // noise, sigma at the sampled difference
  parameter real SIGMA_KTC_MV = 0.201,
  parameter real SIGMA_CMP_MV = 0.299,
  parameter integer SHOT      = 1,
  parameter integer SEED      = 1
) (
  input  logic       rst, sel, cond, s1, s2, inj, cmp, clr, ben, half,
  input  logic [5:0] trim,
  input  real        iph_ua,
  output logic       dec
);

  // Offset of the comparator, input-referred at A - B. A bench may assign
  // it between enables, to calibrate many parts with one model.
  real offset_mv = OFFSET_MV;

  // Threshold at A - B for a trim code, in mV: -offset + sum of (b_i - m_i) w_i
  // + HALF w_h, m the mid-scale code 32. The same equation as threshold_mv in
  // scripts/model_fit.py.
  localparam logic [5:0] MID_CODE = 6'd32;

  function automatic real threshold_mv(input logic [5:0] code, input logic with_half);
    real weight_mv [0:5];
    real sum_mv;
    weight_mv = '{W0_MV, W1_MV, W2_MV, W3_MV, W4_MV, W5_MV};
    sum_mv = -offset_mv + (with_half ? W_HALF_MV : 0.0);
    for (int i = 0; i < 6; i++)
      sum_mv += (real'(code[i]) - real'(MID_CODE[i])) * weight_mv[i];
    return sum_mv;
  endfunction

  // derived constants, volts and nanoseconds
  localparam real LIFT_V    = C_SP_PF * VSP_V / C_NODE_PF;
  localparam real SLEW_V_NS = 1.0e-3 * I_SINK_UA / C_COL_PF;
  localparam real PD_CUTOFF_V = V_RESET_V - (COL_RESET_V - COL_MIN_V) / GAIN;
  // shot noise: sqrt(q I dt) is 0.01266 fC for 1 uA over 1 ns
  localparam real SHOT_FC   = 1.2657e-2;

  // state
  real    pd = 0.0, col = 0.0, a = 0.0, b = 0.0;
  real    t_last = 0.0;
  integer seed = SEED;
  bit     rst_q = 0, sel_q = 0, cond_q = 0, s1_q = 0, s2_q = 0, inj_q = 0, cmp_q = 0, clr_q = 0, ben_q = 0;
  real    iph_q = 0.0;
  real    window_ns = 0.0, t_s1 = 0.0;

  initial dec = 1'b0;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // follower output that PD asks for, clipped at the cut-off
  function automatic real col_target(input real v);
    return (v > PD_CUTOFF_V) ? COL_RESET_V + GAIN * (v - V_RESET_V) : COL_MIN_V;
  endfunction

  // node and COL from t_last to now, under the previous controls
  task automatic advance(input real t_now);
    real h, h_node, slope, m, target, e0, e_end, slew, t_x, pd_stop;
    bit  held, ramp, stops;
    held  = clr_q || rst_q;
    slope = -1.0e-3 * ((iph_q > 0.0 ? iph_q : 0.0) + ((cond_q && ben_q) ? I_COND_UA : 0.0)) / C_NODE_PF;
    slew  = (sel_q && ben_q) ? SLEW_V_NS : 0.0;

    // shot noise of the charge taken in this interval
    if (!held && SHOT != 0 && iph_q > 0.0 && t_now > t_last)
      pd += SHOT_FC * $sqrt(iph_q * (t_now - t_last)) * gauss() / (1.0e3 * C_NODE_PF);

    while (t_now - t_last > 1.0e-6) begin
      h = t_now - t_last;

      // node: held, or a ramp that stops at the cut-off and at the floor
      if (clr_q)
        pd = 0.0;
      else if (rst_q)
        pd = V_RESET_V;
      ramp    = !held && slope < 0.0 && pd > PD_FLOOR_V;
      pd_stop = (pd > PD_CUTOFF_V) ? PD_CUTOFF_V : PD_FLOOR_V;
      stops   = ramp && pd + slope * h <= pd_stop;
      if (stops)
        h = (pd_stop - pd) / slope;
      h_node = h;
      m = (ramp && pd > PD_CUTOFF_V) ? GAIN * slope : 0.0;

      // COL: first-order lag behind its target, falling no faster than the sink allows
      target = col_target(pd);
      e0 = col - target;
      if (e0 > slew * TAU_NS + 1.0e-12 || (e0 > slew * TAU_NS - 1.0e-12 && m < -slew)) begin
        if (slew + m > 0.0) begin
          t_x = (e0 - slew * TAU_NS) / (slew + m);
          if (t_x < h) h = t_x;
        end
        col = col - slew * h;
      end else begin
        if (m < -slew) begin
          t_x = -TAU_NS * $ln((slew + m) / (e0 / TAU_NS + m));
          if (t_x < h) h = t_x;
        end
        e_end = -m * TAU_NS + (e0 + m * TAU_NS) * $exp(-h / TAU_NS);
        col = target + m * h + e_end;
      end

      if (ramp)
        pd = (stops && h == h_node) ? pd_stop : pd + slope * h;
      t_last = t_last + h;
    end
    t_last = t_now;
  endtask

  // controls and photocurrent
  always @(rst, sel, cond, s1, s2, inj, cmp, clr, ben, half, trim, iph_ua) begin
    advance($realtime);

    // set-point charge while the node floats
    if (inj && !inj_q) pd = pd + LIFT_V;
    if (!inj && inj_q) pd = pd - LIFT_V;

    // samples with their kT/C
    if (!s1 && s1_q) begin
      a    = col + 1.0e-3 * SIGMA_KTC_MV / $sqrt(2.0) * gauss();
      t_s1 = $realtime;
    end
    if (!s2 && s2_q) begin
      b         = col + 1.0e-3 * SIGMA_KTC_MV / $sqrt(2.0) * gauss();
      window_ns = $realtime - t_s1;
    end

    // strobe, held by the latch until the next one
    // HALF lowers the threshold by about half a step, so the search rounds.
    if (cmp && !cmp_q && ben)
      dec = (1.0e3 * (a - b) - threshold_mv(trim, half) + SIGMA_CMP_MV * gauss()) > 0.0;

    {rst_q, sel_q, cond_q, s1_q, s2_q, inj_q, cmp_q, clr_q, ben_q} = {rst, sel, cond, s1, s2, inj, cmp, clr, ben};
    iph_q = iph_ua;
  end

endmodule
