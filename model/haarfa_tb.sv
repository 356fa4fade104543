// Self-checking testbench of the HAARFA model: a 0.8 Vppd output step (the step bench's stimulus) or a long
// 1.6 Vppd, 10 kHz record while the source CM sweeps rail to rail. Any unknown or non-finite output fails it.
`timescale 1ns / 1ps

module haarfa_tb #(
    parameter real DT_NS = 0.05
);

  real  vdd, vsp, vsn, outp, outn, gate_cm;
  logic pd, in_range;

  haarfa_model #(.DT_NS(DT_NS)) dut (
      .vdd(vdd), .vsp(vsp), .vsn(vsn), .pd(pd),
      .outp(outp), .outn(outn), .gate_cm(gate_cm), .in_range(in_range)
  );

  string mode, out_file;
  real   cm, failures;
  int    fd;

  // outputs known and finite, checked at every step
  always #(DT_NS) begin
    if ($isunknown(pd) || $isunknown(in_range) || outp != outp || outn != outn || gate_cm != gate_cm
        || outp > 1e3 || outp < -1e3 || outn > 1e3 || outn < -1e3) begin
      $display("FAIL unknown or non-finite output at %0t ns: outp %g outn %g in_range %b", $time, outp, outn, in_range);
      $fatal(1);
    end
  end

  // the step bench's source: Vid -0.2 V to +0.2 V at 2 us and back at 4 us, 2 ns edges
  function automatic real step_vdp(input real t_ns);
    if (t_ns < 2000.0) return -0.1;
    if (t_ns < 2002.0) return -0.1 + 0.2 * (t_ns - 2000.0) / 2.0;
    if (t_ns < 4000.0) return 0.1;
    if (t_ns < 4002.0) return 0.1 - 0.2 * (t_ns - 4000.0) / 2.0;
    return -0.1;
  endfunction

  task automatic check_power_down;
    pd = 1'b1;
    #(500.0);
    if (outp != vsn || outn != vsp) begin
      $display("FAIL power-down outputs %g %g, sources %g %g", outp, outn, vsp, vsn);
      $fatal(1);
    end
    pd = 1'b0;
  endtask

  task automatic run_step;
    real t;
    int  n, per_sample;
    per_sample = $rtoi(0.2 / DT_NS + 0.5);
    n = 0;
    vsp = cm * vdd + step_vdp(0.0);
    vsn = cm * vdd - step_vdp(0.0);
    check_power_down();
    t = 0.0;
    while (t < 6000.0) begin
      vsp = cm * vdd + step_vdp(t);
      vsn = cm * vdd - step_vdp(t);
      if (n % per_sample == 0) $fdisplay(fd, "%.4f %.9e %.9e %.9e", t, outp - outn, (outp + outn) / 2.0, gate_cm);
      #(DT_NS);
      t = t + DT_NS;
      n++;
    end
    // the gain's band, 1.9 to 2.1, on the final -0.2 V input
    if (outp - outn > -0.38 || outp - outn < -0.42) begin
      $display("FAIL step: settled output %g V, expected -0.38 to -0.42 V", outp - outn);
      $fatal(1);
    end
  endtask

  // 10 periods of 10 kHz sampled at 1 MHz; the CM goes 0 to VDD and back over the record
  task automatic run_record;
    real t, t_start, record_ns, u, sweep;
    int  n, per_sample, outside;
    t_start = 100e3;
    record_ns = 1e6;
    per_sample = $rtoi(1000.0 / DT_NS + 0.5);
    outside = 0;
    vsp = 0.0;
    vsn = 0.0;
    check_power_down();
    t = 0.0;
    n = 0;
    while (t < t_start + record_ns) begin
      u = (t - t_start) / record_ns;
      sweep = (t < t_start) ? 0.0 : 1.0 - ((2.0 * u - 1.0) < 0.0 ? 1.0 - 2.0 * u : 2.0 * u - 1.0);
      vsp = sweep * vdd + 0.2 * $sin(6.283185307179586 * 1e4 * t * 1e-9);
      vsn = sweep * vdd - 0.2 * $sin(6.283185307179586 * 1e4 * t * 1e-9);
      if (t >= t_start && n % per_sample == 0) begin
        $fdisplay(fd, "%.4f %.9e %.6f %b", t - t_start, outp - outn, sweep, in_range);
        if (!in_range) outside++;
      end
      #(DT_NS);
      t = t + DT_NS;
      if (t >= t_start) n++;
    end
    $display("outside_range_samples = %0d", outside);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "step";
    if (!$value$plusargs("out=%s", out_file)) out_file = "model_out.txt";
    if (!$value$plusargs("cm=%f", cm)) cm = 0.5;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    pd = 1'b1;
    fd = $fopen(out_file, "w");
    if (fd == 0) begin
      $display("FAIL cannot write %s", out_file);
      $fatal(1);
    end
    if (mode == "step") run_step();
    else if (mode == "record") run_record();
    else begin
      $display("FAIL unknown mode %s", mode);
      $fatal(1);
    end
    $fclose(fd);
    $display("PASS %s", mode);
    $finish;
  end

endmodule
