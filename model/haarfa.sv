// HAARFA real-number model, from the bridge's source voltages (behind 1 kOhm a side) to the two outputs.
// The differential path is the resistor network, the pair-gate pole, the pair's tanh, a Miller integrator with
// a leak that carries the output stage's swing, and the Miller zero. The adapter holds the gate common mode
// with its loop's bandwidth, and the output CM loop holds the outputs near VDD/2. Every parameter is read from
// haarfa_grid.svh and haarfa_params.svh, which bench/model.py writes from block runs at one corner.
`timescale 1ns / 1ps

module haarfa_model #(
    parameter real DT_NS = 0.05
) (
    input  real  vdd,
    input  real  vsp,
    input  real  vsn,
    input  logic pd,
    output real  outp,
    output real  outn,
    output real  gate_cm,
    output logic in_range
);

  localparam real TWO_PI = 6.283185307179586;

  `include "haarfa_grid.svh"

  // loop-gain fit and first stage, on the loop grid
  real loop_t0[LOOP_POINTS];
  real loop_p1_hz[LOOP_POINTS];
  real loop_p2_hz[LOOP_POINTS];
  real loop_zero_s[LOOP_POINTS];
  real stage_gm[LOOP_POINTS];
  real stage_i[LOOP_POINTS];
  real adapter_hz_at[LOOP_POINTS];
  real cm_loop_hz_at[LOOP_POINTS];

  // static tables, on the common-mode grid
  real cm_gain[CM_POINTS];
  real cm_vos_mv[CM_POINTS];
  real cm_gate[CM_POINTS];
  real cm_out[CM_POINTS];

  // output stage: the output w that a linear stage would need, on a uniform grid of the real output
  real swing_w[SWING_POINTS];

  `include "haarfa_params.svh"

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

  // w(vod) on its uniform grid, extended past the ends with the end slopes
  function automatic real linear_output(input real vod);
    real x;
    int  k;
    x = (vod - SWING_FIRST) / SWING_STEP;
    k = $rtoi(x);
    if (x < 0.0) k = 0;
    if (k > SWING_POINTS - 2) k = SWING_POINTS - 2;
    return swing_w[k] + (swing_w[k+1] - swing_w[k]) * (x - k);
  endfunction

  // state
  real vg;         // differential pair-gate voltage
  real vcore;      // differential output of the Miller integrator
  real src_cm_lp;  // source CM as the adapter has followed it
  real ocm;        // output common mode

  // operating values
  int  kl, kc, ka;
  real fl, fc, fa;
  real cm, gain, beta, t0, p1_hz, p2_hz, zero_s, gm, i_tail, adapter_hz, cm_loop_hz, vos, out_cm;
  real r1, cc, vsd, vx, id, leak, vod, alpha;

  initial begin
    vg = 0.0;
    vcore = 0.0;
    src_cm_lp = 0.0;
    ocm = 0.0;
    outp = 0.0;
    outn = 0.0;
    gate_cm = 0.0;
    in_range = 1'b0;
  end

  always #(DT_NS) begin
    cm = (vsp + vsn) / (2.0 * vdd);

    if (pd) begin
      // no current flows, so each output sits at the far source through Rf, Rin and Rs
      vg = 0.0;
      vcore = 0.0;
      vod = 0.0;
      src_cm_lp = cm;
      ocm = (vsp + vsn) / 2.0;
      outp = vsn;
      outn = vsp;
      gate_cm = 0.0;
      in_range = 1'b0;
    end else begin
      // parameters at this source CM
      locate(cm, LOOP_CM_FIRST, LOOP_CM_STEP, LOOP_POINTS, kl, fl);
      t0 = loop_t0[kl] + (loop_t0[kl+1] - loop_t0[kl]) * fl;
      p1_hz = loop_p1_hz[kl] + (loop_p1_hz[kl+1] - loop_p1_hz[kl]) * fl;
      p2_hz = loop_p2_hz[kl] + (loop_p2_hz[kl+1] - loop_p2_hz[kl]) * fl;
      zero_s = loop_zero_s[kl] + (loop_zero_s[kl+1] - loop_zero_s[kl]) * fl;
      gm = stage_gm[kl] + (stage_gm[kl+1] - stage_gm[kl]) * fl;
      i_tail = stage_i[kl] + (stage_i[kl+1] - stage_i[kl]) * fl;
      adapter_hz = adapter_hz_at[kl] + (adapter_hz_at[kl+1] - adapter_hz_at[kl]) * fl;
      cm_loop_hz = cm_loop_hz_at[kl] + (cm_loop_hz_at[kl+1] - cm_loop_hz_at[kl]) * fl;
      locate(cm, CM_FIRST, CM_STEP, CM_POINTS, kc, fc);
      gain = cm_gain[kc] + (cm_gain[kc+1] - cm_gain[kc]) * fc;
      vos = 1e-3 * (cm_vos_mv[kc] + (cm_vos_mv[kc+1] - cm_vos_mv[kc]) * fc);
      out_cm = cm_out[kc] + (cm_out[kc+1] - cm_out[kc]) * fc;

      // resistor network: the ideal gain from the measured one and the loop gain
      gain = gain * (1.0 + t0) / t0;
      beta = 1.0 / (1.0 + gain);
      vsd = vsp - vsn + vos;
      vx = beta * (gain * vsd - vod);

      // pair-gate pole, then the pair
      vg = vg + DT_NS * 1e-9 * TWO_PI * p2_hz * (vx - vg);
      id = i_tail * $tanh(gm * vg / i_tail);

      // Miller integrator: r1 and cc put the loop's DC gain and first pole where the fit found them
      r1 = t0 / (beta * gm);
      cc = 1.0 / (TWO_PI * p1_hz * r1);
      leak = linear_output(vcore) / r1;
      vcore = vcore + DT_NS * 1e-9 * (id - leak) / cc;

      // Miller zero, from the current into the integrator (a negative time constant is a right-half-plane zero)
      vod = vcore + zero_s * (id - leak) / cc;

      // adapter: the gate CM follows its static table, plus the share of a source-CM change that the loop
      // has not yet taken up
      alpha = gain / (1.0 + gain);
      src_cm_lp = src_cm_lp + DT_NS * 1e-9 * TWO_PI * adapter_hz * (cm - src_cm_lp);
      locate(src_cm_lp, CM_FIRST, CM_STEP, CM_POINTS, ka, fa);
      gate_cm = cm_gate[ka] + (cm_gate[ka+1] - cm_gate[ka]) * fa + alpha * vdd * (cm - src_cm_lp);
      in_range = (src_cm_lp >= ADAPTER_CM_LOW) && (src_cm_lp <= ADAPTER_CM_HIGH);

      // output CM loop, one pole at its crossover
      ocm = ocm + DT_NS * 1e-9 * TWO_PI * cm_loop_hz * (out_cm - ocm);

      outp = ocm + vod / 2.0;
      outn = ocm - vod / 2.0;
    end
  end

endmodule
