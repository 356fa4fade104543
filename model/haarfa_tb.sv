// Self-checking testbench of the HAARFA model. Every run starts in power-down and stops on any unknown or
// non-finite output. Modes: the step bench's 0.8 Vppd output step, a 1.6 Vppd, 10 kHz record while the source CM
// sweeps rail to rail, and the swing bench's full-swing record at a fixed source CM.
`timescale 1ns / 1ps

module haarfa_tb #(
    parameter real DT_NS = 0.2
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real PD_NS = 500.0;
  localparam int STEP = 0, RECORD = 1, SWING = 2;

  real  vdd, vsp, vsn, outp, outn, gate_cm;
  logic pd, g4, in_range;

  haarfa_model #(.DT_NS(DT_NS)) dut (
      .vdd(vdd), .vsp(vsp), .vsn(vsn), .pd(pd), .g4(g4),
      .outp(outp), .outn(outn), .gate_cm(gate_cm), .in_range(in_range)
  );

  string mode, out_file;
  real   cm, amplitude, run_ns, t, common, differential;
  int    fd, periods, gain4, kind, n, sample_every, outside;
  bit    done;

  // the step bench's source: Vid from -0.4 V to +0.4 V over the gain at 2 us and back at 4 us, 2 ns edges
  function automatic real step_vid(input real t_ns);
    real half;
    half = 0.2 / (1 + gain4);
    if (t_ns < 2000.0) return -half;
    if (t_ns < 2002.0) return -half + 2.0 * half * (t_ns - 2000.0) / 2.0;
    if (t_ns < 4000.0) return half;
    if (t_ns < 4002.0) return half - 2.0 * half * (t_ns - 4000.0) / 2.0;
    return -half;
  endfunction

  // source CM of the long record: 0 for 100 us, then to VDD and back over 1 ms
  function automatic real sweep(input real t_ns);
    real u;
    if (t_ns < 100e3) return 0.0;
    u = (t_ns - 100e3) / 1e6;
    return u < 0.5 ? 2.0 * u : 2.0 - 2.0 * u;
  endfunction

  // One step. Each side drives the other by nonblocking assignment, so the samples written at t are the
  // model's outputs of the step before, made from the sources of the step before that.
  always #(DT_NS) begin
    n++;
    t = n * DT_NS - PD_NS;

    if ($isunknown(pd) || $isunknown(in_range) || outp != outp || outn != outn || gate_cm != gate_cm
        || outp > 1e3 || outp < -1e3 || outn > 1e3 || outn < -1e3)
      $fatal(1, "FAIL unknown or non-finite output at %0t: outp %g outn %g in_range %b", $time, outp, outn, in_range);

    // samples, from the release of power-down to the end of the run
    if (t >= 0.0 && t < run_ns - 0.5 * DT_NS && (n - $rtoi(PD_NS / DT_NS + 0.5)) % sample_every == 0) begin
      if (kind == STEP) $fdisplay(fd, "%.4f %.9e %.9e %.9e", t, outp - outn, (outp + outn) / 2.0, gate_cm);
      else if (kind == RECORD && t >= 100e3) begin
        $fdisplay(fd, "%.4f %.9e %.6f %b", t - 100e3, outp - outn, sweep(t), in_range);
        if (!in_range) outside++;
      end else if (kind == SWING && t >= run_ns - 2e5) $fdisplay(fd, "%.4f %.9e", t - (run_ns - 2e5), outp - outn);
    end

    // power-down for the first PD_NS, then the sources
    if (t < 0.0 && t + DT_NS >= 0.0 && (outp != vsn || outn != vsp))
      $fatal(1, "FAIL power-down outputs %g %g, sources %g %g", outp, outn, vsp, vsn);
    pd <= t < 0.0;
    common = kind == RECORD ? sweep(t) * vdd : cm * vdd;
    differential = t < 0.0 ? 0.0 : kind == STEP ? step_vid(t) : 2.0 * amplitude * $sin(TWO_PI * 1e4 * t * 1e-9);
    vsp <= common + differential / 2.0;
    vsn <= common - differential / 2.0;
    if (t >= run_ns) done = 1'b1;
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "step";
    if (!$value$plusargs("out=%s", out_file)) out_file = "model_out.txt";
    if (!$value$plusargs("cm=%f", cm)) cm = 0.5;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("g4=%d", gain4)) gain4 = 0;
    if (!$value$plusargs("periods=%d", periods)) periods = 3;
    g4 = gain4 != 0;
    amplitude = 0.2 / (1 + gain4);
    pd = 1'b1;
    vsp = 0.0;
    vsn = 0.0;
    n = 0;
    outside = 0;
    done = 1'b0;

    // length and sampling of each mode
    if (mode == "step") begin
      kind = STEP;
      run_ns = 6000.0;
      sample_every = $rtoi(0.2 / DT_NS + 0.5);
    end else if (mode == "record") begin
      kind = RECORD;
      run_ns = 1.1e6;
      sample_every = $rtoi(1000.0 / DT_NS + 0.5);
    end else if (mode == "swing") begin
      if (periods < 3) $fatal(1, "FAIL a swing record needs at least three periods");
      kind = SWING;
      run_ns = periods * 1e5;
      sample_every = $rtoi(100.0 / DT_NS + 0.5);
    end else $fatal(1, "FAIL unknown mode %s", mode);
    if (sample_every < 1) $fatal(1, "FAIL a step of %g ns is longer than the sampling of mode %s", DT_NS, mode);

    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "FAIL cannot write %s", out_file);
    wait (done);

    // the gain's band, 1.9 to 2.1 or 3.8 to 4.2, on the step's final input
    if (kind == STEP && (outp - outn > -0.38 || outp - outn < -0.42))
      $fatal(1, "FAIL step: settled output %g V, expected -0.38 to -0.42 V", outp - outn);
    if (kind == RECORD) $display("outside_range_samples = %0d", outside);
    $fclose(fd);
    $display("PASS %s", mode);
    $finish;
  end

endmodule
