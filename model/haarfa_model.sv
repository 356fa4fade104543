// HAARFA real-number model in both gains, from the bridge's source voltages (behind 1 kOhm a side) to the outputs.
// The differential path is the resistor network, the pair-gate pole, the pair's tanh, a Miller integrator with a
// leak that carries the output stage's swing, the Miller zero, and the network's direct transmission to the
// outputs. Each step linearises the tanh and the output table about the present state and advances the loop
// exactly, so a long step adds no loop delay. The adapter holds the gate CM with its loop's bandwidth, and the
// output CM loop holds the outputs near VDD/2. Every parameter is read at time 0 from the file that
// model/bench.py writes (+params=FILE).
`timescale 1ns / 1ps

module haarfa_model #(
    parameter real DT_NS = 0.2
) (
    input  real  vdd,
    input  real  vsp,
    input  real  vsn,
    input  logic pd,
    input  logic g4,
    output real  outp,
    output real  outn,
    output real  gate_cm,
    output logic in_range
);

  localparam real TWO_PI = 6.283185307179586;
  localparam int MAX_LOOP = 9;
  localparam int MAX_CM = 241;
  localparam int MAX_SWING = 401;

  // a step is split where the pair's tanh argument or the output table's position would move further
  localparam real STEP_TANH = 0.05;
  localparam real STEP_SWING = 0.5;
  localparam int MAX_SPLIT = 64;

  // parameters are looked up again once the source CM has moved by this share of the CM grid
  localparam real LOOKUP_SHARE = 0.125;

  // grids, per gain
  int  loop_points[2], cm_points[2], swing_points[2];
  real loop_cm_first[2], loop_cm_step[2], cm_first[2], cm_step[2], swing_first[2], swing_step[2];
  real adapter_cm_low[2], adapter_cm_high[2];

  // loop-gain fit and first stage, on the loop grid
  real loop_t0[2][MAX_LOOP];
  real loop_p1_hz[2][MAX_LOOP];
  real loop_p2_hz[2][MAX_LOOP];
  real loop_zero_s[2][MAX_LOOP];
  real stage_gm[2][MAX_LOOP];
  real stage_i[2][MAX_LOOP];
  real adapter_hz_at[2][MAX_LOOP];
  real cm_loop_hz_at[2][MAX_LOOP];

  // direct transmission of the network to the outputs, (b0 + b1 s) / (1 + a1 s + a2 s^2), on the loop grid
  real direct_b0[2][MAX_LOOP];
  real direct_b1_s[2][MAX_LOOP];
  real direct_a1_s[2][MAX_LOOP];
  real direct_a2_s2[2][MAX_LOOP];

  // static tables, on the CM grid
  real cm_gain[2][MAX_CM];
  real cm_vos_mv[2][MAX_CM];
  real cm_gate[2][MAX_CM];
  real cm_out[2][MAX_CM];

  // output stage: the output w that a linear stage would need, on a uniform grid of the real output
  real swing_w[2][MAX_SWING];

  // each line is: name gain count values; every table must come in both gains, and nothing else; a line that
  // starts with # is a comment
  task automatic load_parameters;
    string file, name, rest;
    reg [8*32-1:0] word;
    int fd, g, count, expected, k, tables;
    real value;
    if (!$value$plusargs("params=%s", file)) file = "haarfa_params.txt";
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "parameter file %0s cannot be read", file);
    tables = 0;
    while ($fscanf(fd, "%s", word) == 1) begin
      name = $sformatf("%0s", word);
      if (name.substr(0, 0) == "#") begin
        if ($fgets(rest, fd) == 0 || rest.len() == 0) break;
        continue;
      end
      if ($fscanf(fd, "%d %d", g, count) != 2 || g < 0 || g > 1)
        $fatal(1, "parameter file: bad header for %0s", name);

      // tables on a grid hold exactly its points, which an earlier line gave
      expected = 1;
      if (name == "loop_t0" || name == "loop_p1_hz" || name == "loop_p2_hz" || name == "loop_zero_s" || name == "stage_gm"
          || name == "stage_i" || name == "adapter_hz_at" || name == "cm_loop_hz_at" || name == "direct_b0"
          || name == "direct_b1_s" || name == "direct_a1_s" || name == "direct_a2_s2")
        expected = loop_points[g];
      else if (name == "cm_gain" || name == "cm_vos_mv" || name == "cm_gate" || name == "cm_out") expected = cm_points[g];
      else if (name == "swing_w") expected = swing_points[g];
      if (count != expected) $fatal(1, "parameter file: %0s holds %0d values, not %0d", name, count, expected);

      for (k = 0; k < count; k++) begin
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "parameter file: %0s ends early", name);
        if (name == "loop_points") loop_points[g] = $rtoi(value) < MAX_LOOP ? $rtoi(value) : MAX_LOOP;
        else if (name == "cm_points") cm_points[g] = $rtoi(value) < MAX_CM ? $rtoi(value) : MAX_CM;
        else if (name == "swing_points") swing_points[g] = $rtoi(value) < MAX_SWING ? $rtoi(value) : MAX_SWING;
        else if (name == "loop_cm_first") loop_cm_first[g] = value;
        else if (name == "loop_cm_step") loop_cm_step[g] = value;
        else if (name == "cm_first") cm_first[g] = value;
        else if (name == "cm_step") cm_step[g] = value;
        else if (name == "swing_first") swing_first[g] = value;
        else if (name == "swing_step") swing_step[g] = value;
        else if (name == "adapter_cm_low") adapter_cm_low[g] = value;
        else if (name == "adapter_cm_high") adapter_cm_high[g] = value;
        else if (name == "loop_t0") loop_t0[g][k] = value;
        else if (name == "loop_p1_hz") loop_p1_hz[g][k] = value;
        else if (name == "loop_p2_hz") loop_p2_hz[g][k] = value;
        else if (name == "loop_zero_s") loop_zero_s[g][k] = value;
        else if (name == "stage_gm") stage_gm[g][k] = value;
        else if (name == "stage_i") stage_i[g][k] = value;
        else if (name == "adapter_hz_at") adapter_hz_at[g][k] = value;
        else if (name == "cm_loop_hz_at") cm_loop_hz_at[g][k] = value;
        else if (name == "direct_b0") direct_b0[g][k] = value;
        else if (name == "direct_b1_s") direct_b1_s[g][k] = value;
        else if (name == "direct_a1_s") direct_a1_s[g][k] = value;
        else if (name == "direct_a2_s2") direct_a2_s2[g][k] = value;
        else if (name == "cm_gain") cm_gain[g][k] = value;
        else if (name == "cm_vos_mv") cm_vos_mv[g][k] = value;
        else if (name == "cm_gate") cm_gate[g][k] = value;
        else if (name == "cm_out") cm_out[g][k] = value;
        else if (name == "swing_w") swing_w[g][k] = value;
        else $fatal(1, "parameter file: unknown table %0s", name);
      end
      tables++;
    end
    $fclose(fd);
    if (tables != 56) $fatal(1, "parameter file: %0d tables, not the 28 of each gain", tables);
    for (g = 0; g < 2; g++)
      if (loop_points[g] < 2 || loop_points[g] > MAX_LOOP || cm_points[g] < 2 || cm_points[g] > MAX_CM
          || swing_points[g] < 2 || swing_points[g] > MAX_SWING)
        $fatal(1, "parameter file: grid sizes out of range in gain %0d", g);
  endtask

  initial load_parameters();

  // position on a uniform grid, held at the ends
  task automatic locate(input real x, input real first, input real step, input int points, output int k, output real f);
    real u;
    u = (x - first) / step;
    if (u < 0.0) u = 0.0;
    if (u > points - 1) u = points - 1;
    k = $rtoi(u);
    if (k > points - 2) k = points - 2;
    f = u - k;
  endtask

  // state
  real vg;         // differential pair-gate voltage
  real vcore;      // differential output of the Miller integrator
  real src_cm_lp;  // source CM as the adapter has followed it
  real ocm;        // output common mode
  real drive;      // vsp - vsn + offset at the last step
  real cm_last;    // source CM at the last step
  real z1, z2;     // states of the direct transmission
  real direct;     // its output at the last step

  // parameters at the present source CM and gain, and the CM loops' decay over one step
  int  g;
  bit  looked_up;
  real cm_at;
  real gain, beta, t0, p2, zero_s, gm, i_tail, vos, out_cm, r1, cc;
  real adapter_decay, adapter_ramp, cm_loop_decay;
  real direct_b0_now, direct_b1_now, direct_a2_now;
  real d_phi11, d_phi12, d_phi21, d_phi22, d_psi11, d_psi12, d_psi21, d_psi22, d_chi11, d_chi12, d_chi21, d_chi22;

  // Transition of x' = A x + c + k t / h over one step of h, exactly:
  //   x(h) = Phi x + Psi c + Psi2 k / h,  Phi = exp(A h),  Psi = A^-1 (Phi - I),  Psi2 = A^-1 (Psi - h I).
  // Phi comes in closed form from Cayley-Hamilton: with s = tr(A)/2 and N = A - s I, N^2 = (s^2 - det A) I, so
  // Phi = exp(s h) (C I + S N) with C and S the cosh and sinh (or cos and sin) of sqrt(s^2 - det A) h.
  task automatic transition(input real a11, input real a12, input real a21, input real a22, input real h,
                            output real phi11, output real phi12, output real phi21, output real phi22,
                            output real psi11, output real psi12, output real psi21, output real psi22,
                            output real chi11, output real chi12, output real chi21, output real chi22);
    real s, det, disc, r, e1, e2, ec, es;
    s = 0.5 * (a11 + a22);
    det = a11 * a22 - a12 * a21;
    disc = s * s - det;
    if (disc * h * h > 1e-8) begin
      r = $sqrt(disc);
      e1 = $exp((s + r) * h);
      e2 = $exp((s - r) * h);
      ec = 0.5 * (e1 + e2);
      es = 0.5 * (e1 - e2) / r;
    end else if (disc * h * h < -1e-8) begin
      r = $sqrt(-disc);
      e1 = $exp(s * h);
      ec = e1 * $cos(r * h);
      es = e1 * $sin(r * h) / r;
    end else begin
      e1 = $exp(s * h);
      ec = e1 * (1.0 + 0.5 * disc * h * h);
      es = e1 * h * (1.0 + disc * h * h / 6.0);
    end
    phi11 = ec + es * (a11 - s);
    phi12 = es * a12;
    phi21 = es * a21;
    phi22 = ec + es * (a22 - s);
    psi11 = (a22 * (phi11 - 1.0) - a12 * phi21) / det;
    psi12 = (a22 * phi12 - a12 * (phi22 - 1.0)) / det;
    psi21 = (a11 * phi21 - a21 * (phi11 - 1.0)) / det;
    psi22 = (a11 * (phi22 - 1.0) - a21 * phi12) / det;
    chi11 = (a22 * (psi11 - h) - a12 * psi21) / det;
    chi12 = (a22 * psi12 - a12 * (psi22 - h)) / det;
    chi21 = (a11 * psi21 - a21 * (psi11 - h)) / det;
    chi22 = (a11 * (psi22 - h) - a21 * psi12) / det;
  endtask

  // the direct transmission's states advanced over one step while its input moves linearly from u0 to u1
  task automatic advance_direct(input real u0, input real u1);
    real c1, c2, k1, k2, z1_last;
    c1 = 0.0;
    c2 = u0 / direct_a2_now;
    k1 = 0.0;
    k2 = (u1 - u0) / direct_a2_now;
    z1_last = z1;
    z1 = d_phi11 * z1_last + d_phi12 * z2 + d_psi11 * c1 + d_psi12 * c2 + (d_chi11 * k1 + d_chi12 * k2) / (DT_NS * 1e-9);
    z2 = d_phi21 * z1_last + d_phi22 * z2 + d_psi21 * c1 + d_psi22 * c2 + (d_chi21 * k1 + d_chi22 * k2) / (DT_NS * 1e-9);
  endtask

  // x1, x2 advanced over h with the forcing c + k t / h
  task automatic advance(input real a11, input real a12, input real a21, input real a22, input real c1, input real c2,
                         input real k1, input real k2, input real h, inout real x1, inout real x2);
    real phi11, phi12, phi21, phi22, psi11, psi12, psi21, psi22, chi11, chi12, chi21, chi22, x1_last;
    transition(a11, a12, a21, a22, h, phi11, phi12, phi21, phi22, psi11, psi12, psi21, psi22, chi11, chi12, chi21, chi22);
    x1_last = x1;
    x1 = phi11 * x1_last + phi12 * x2 + psi11 * c1 + psi12 * c2 + (chi11 * k1 + chi12 * k2) / h;
    x2 = phi21 * x1_last + phi22 * x2 + psi21 * c1 + psi22 * c2 + (chi21 * k1 + chi22 * k2) / h;
  endtask

  task automatic look_up(input real cm);
    int  kl, kc;
    real fl, fc, adapter_w, cm_loop_w;
    locate(cm, loop_cm_first[g], loop_cm_step[g], loop_points[g], kl, fl);
    t0 = loop_t0[g][kl] + (loop_t0[g][kl+1] - loop_t0[g][kl]) * fl;
    p2 = TWO_PI * (loop_p2_hz[g][kl] + (loop_p2_hz[g][kl+1] - loop_p2_hz[g][kl]) * fl);
    zero_s = loop_zero_s[g][kl] + (loop_zero_s[g][kl+1] - loop_zero_s[g][kl]) * fl;
    gm = stage_gm[g][kl] + (stage_gm[g][kl+1] - stage_gm[g][kl]) * fl;
    i_tail = stage_i[g][kl] + (stage_i[g][kl+1] - stage_i[g][kl]) * fl;
    adapter_w = TWO_PI * (adapter_hz_at[g][kl] + (adapter_hz_at[g][kl+1] - adapter_hz_at[g][kl]) * fl);
    cm_loop_w = TWO_PI * (cm_loop_hz_at[g][kl] + (cm_loop_hz_at[g][kl+1] - cm_loop_hz_at[g][kl]) * fl);
    locate(cm, cm_first[g], cm_step[g], cm_points[g], kc, fc);
    gain = cm_gain[g][kc] + (cm_gain[g][kc+1] - cm_gain[g][kc]) * fc;
    vos = 1e-3 * (cm_vos_mv[g][kc] + (cm_vos_mv[g][kc+1] - cm_vos_mv[g][kc]) * fc);
    out_cm = cm_out[g][kc] + (cm_out[g][kc+1] - cm_out[g][kc]) * fc;

    // resistor network: the ideal gain from the measured one and the loop gain
    gain = gain * (1.0 + t0) / t0;
    beta = 1.0 / (1.0 + gain);

    // Miller integrator: r1 and cc put the loop's DC gain and first pole where the fit found them
    r1 = t0 / (beta * gm);
    cc = 1.0 / (TWO_PI * (loop_p1_hz[g][kl] + (loop_p1_hz[g][kl+1] - loop_p1_hz[g][kl]) * fl) * r1);

    // both CM loops as one pole at their crossovers, over a step of DT_NS
    adapter_decay = $exp(-adapter_w * DT_NS * 1e-9);
    adapter_ramp = (1.0 - adapter_decay) / (adapter_w * DT_NS * 1e-9);
    cm_loop_decay = $exp(-cm_loop_w * DT_NS * 1e-9);

    // direct transmission of the network to the outputs in companion form, z1' = z2, z2' = (u - z1 - a1 z2) / a2,
    // direct = b0 z1 + b1 z2; its transition over a step of DT_NS holds until the next look-up
    direct_b0_now = direct_b0[g][kl] + (direct_b0[g][kl+1] - direct_b0[g][kl]) * fl;
    direct_b1_now = direct_b1_s[g][kl] + (direct_b1_s[g][kl+1] - direct_b1_s[g][kl]) * fl;
    direct_a2_now = direct_a2_s2[g][kl] + (direct_a2_s2[g][kl+1] - direct_a2_s2[g][kl]) * fl;
    transition(0.0, 1.0, -1.0 / direct_a2_now,
               -(direct_a1_s[g][kl] + (direct_a1_s[g][kl+1] - direct_a1_s[g][kl]) * fl) / direct_a2_now, DT_NS * 1e-9,
               d_phi11, d_phi12, d_phi21, d_phi22, d_psi11, d_psi12, d_psi21, d_psi22, d_chi11, d_chi12, d_chi21, d_chi22);
    cm_at = cm;
    looked_up = 1'b1;
  endtask

  // output stage w(v) and its slope, extended past the table with the end slopes
  task automatic output_stage(input real v, output real w, output real slope);
    real x;
    int  k;
    x = (v - swing_first[g]) / swing_step[g];
    k = $rtoi(x);
    if (x < 0.0) k = 0;
    if (k > swing_points[g] - 2) k = swing_points[g] - 2;
    slope = (swing_w[g][k+1] - swing_w[g][k]) / swing_step[g];
    w = swing_w[g][k] + slope * swing_step[g] * (x - k);
  endtask

  // pair current and output-stage leak at the present state, with their slopes, and the integrator's rate; the
  // output table was taken against the real output, so it is read at vcore plus the direct term
  real id, gm_slope, leak, g_leak, rate;

  task automatic evaluate(input real d);
    real th, w, w_slope;
    th = $tanh(gm * vg / i_tail);
    id = i_tail * th;
    gm_slope = gm * (1.0 - th * th);
    output_stage(vcore + d, w, w_slope);
    leak = w / r1;
    g_leak = w_slope / r1;
    rate = (id - leak) / cc;
  endtask

  // One exact step of the loop over h while the input moves linearly from u0 to u1 and the direct term from d0 to
  // d1, with the tanh and the output table replaced by their tangents at the present state; their slopes enter A
  // and their residue the forcing.
  task automatic exact_step(input real h, input real u0, input real u1, input real d0, input real d1);
    real residue, through;

    // vg' = p2 (beta (gain u - d - vcore - zero_s q) - vg), vcore' = q, q = (id - leak) / cc
    residue = (id - gm_slope * vg) - (leak - g_leak * (vcore + d0));
    through = 1.0 - zero_s * g_leak / cc;
    advance(-p2 * (1.0 + beta * zero_s * gm_slope / cc), -p2 * beta * through, gm_slope / cc, -g_leak / cc,
            p2 * beta * (gain * u0 - d0 * through - zero_s * residue / cc), (residue - g_leak * d0) / cc,
            p2 * beta * (gain * (u1 - u0) - (d1 - d0) * through), -g_leak * (d1 - d0) / cc, h, vg, vcore);
    evaluate(d1);
  endtask

  // how many parts the next step needs, from the present rates of the tanh argument and of vcore
  function automatic int parts(input real u1, input real d1);
    real rate_vg, moves_tanh, moves_swing;
    rate_vg = p2 * (beta * (gain * u1 - d1 - vcore - zero_s * rate) - vg);
    moves_tanh = gm * (rate_vg < 0.0 ? -rate_vg : rate_vg) * DT_NS * 1e-9 / i_tail / STEP_TANH;
    moves_swing = (rate < 0.0 ? -rate : rate) * DT_NS * 1e-9 / (STEP_SWING * swing_step[g]);
    parts = $rtoi(moves_tanh > moves_swing ? moves_tanh : moves_swing) + 1;
    if (parts > MAX_SPLIT) parts = MAX_SPLIT;
  endfunction

  real cm, h, u0, u1, d0, fa;
  int  n, ka;

  // the differential states as power-down leaves them
  task automatic clear;
    vg = 0.0;
    vcore = 0.0;
    rate = 0.0;
    z1 = 0.0;
    z2 = 0.0;
    direct = 0.0;
    looked_up = 1'b0;
  endtask

  initial begin
    clear();
    src_cm_lp = 0.0;
    ocm = 0.0;
    drive = 0.0;
    cm_last = 0.0;
    g = 0;
    outp = 0.0;
    outn = 0.0;
    gate_cm = 0.0;
    in_range = 1'b0;
  end

  // inputs and outputs change by nonblocking assignment on both sides, so the model sees each input one step
  // late and the testbench sees each output one step late, whatever the order of the processes
  always #(DT_NS) begin
    h = DT_NS * 1e-9;
    cm = (vsp + vsn) / (2.0 * vdd);

    if (pd) begin
      // no current flows, so each output sits at the far source through Rf, Rin and Rs
      clear();
      src_cm_lp = cm;
      ocm = (vsp + vsn) / 2.0;
      outp <= vsn;
      outn <= vsp;
      gate_cm <= 0.0;
      in_range <= 1'b0;
    end else begin
      if (!looked_up) begin
        g = g4 ? 1 : 0;
        look_up(cm);
        drive = vsp - vsn + vos;
        cm_last = cm;
        z1 = drive;
        z2 = 0.0;
        direct = direct_b0_now * z1;
        evaluate(direct);
      end else if (g != (g4 ? 1 : 0) || (cm - cm_at) * (cm - cm_at) > LOOKUP_SHARE * LOOKUP_SHARE * cm_step[g] * cm_step[g]) begin
        g = g4 ? 1 : 0;
        look_up(cm);
        evaluate(direct);
      end

      // direct transmission first
      u0 = drive;
      u1 = vsp - vsn + vos;
      advance_direct(u0, u1);
      d0 = direct;
      direct = direct_b0_now * z1 + direct_b1_now * z2;
      drive = u1;

      // then the loop, which the direct term enters at the outputs, in as many exact parts as the tanh and the
      // output table need
      n = parts(u1, direct);
      for (int k = 0; k < n; k++)
        exact_step(h / n, u0 + (u1 - u0) * k / n, u0 + (u1 - u0) * (k + 1) / n, d0 + (direct - d0) * k / n,
                   d0 + (direct - d0) * (k + 1) / n);

      // adapter: the gate CM follows its static table, plus the share of a source-CM change that the loop
      // has not yet taken up; the source CM is taken as a ramp over the step
      src_cm_lp = cm + (src_cm_lp - cm_last) * adapter_decay - (cm - cm_last) * adapter_ramp;
      cm_last = cm;
      locate(src_cm_lp, cm_first[g], cm_step[g], cm_points[g], ka, fa);
      gate_cm <= cm_gate[g][ka] + (cm_gate[g][ka+1] - cm_gate[g][ka]) * fa + gain / (1.0 + gain) * vdd * (cm - src_cm_lp);
      in_range <= (src_cm_lp >= adapter_cm_low[g]) && (src_cm_lp <= adapter_cm_high[g]);

      // output CM loop
      ocm = out_cm + (ocm - out_cm) * cm_loop_decay;

      outp <= ocm + (vcore + zero_s * rate + direct) / 2.0;
      outn <= ocm - (vcore + zero_s * rate + direct) / 2.0;
    end
  end

endmodule
