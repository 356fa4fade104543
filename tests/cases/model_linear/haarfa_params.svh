// Test input: loop gain 999/(1 + s/(2 pi 1 kHz)), so the closed loop has one pole at 1 MHz
task automatic load_parameters;
  begin
    for (int k = 0; k < 3; k++) begin
      loop_t0[k] = 999.0;
      loop_p1_hz[k] = 1e3;
      loop_p2_hz[k] = 1e9;
      loop_zero_s[k] = 0.0;
      stage_gm[k] = 1e-3;
      stage_i[k] = 1.0;
      adapter_hz_at[k] = 1e6;
      cm_loop_hz_at[k] = 1e6;
      cm_gain[k] = 2.0;
      cm_vos_mv[k] = 0.0;
      cm_gate[k] = 0.38;
      cm_out[k] = 0.6;
      swing_w[k] = -2.0 + 2.0 * k;
    end
  end
endtask
