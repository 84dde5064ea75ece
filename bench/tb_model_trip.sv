// Trip sweep of the real-number model with bm_seq, one part or a fixed-seed population.
// The rail follows the trip bench: power-up and calibration, then a slow fall and rise.

`timescale 1ns / 1ps
`include "model_params.svh"

module tb_model_trip;

  parameter int SAMPLES = 1;
  parameter bit MISMATCH = 1'b0;
  parameter int SEED_BASE = 1;

  localparam real CalEndNs = 120000.0;
  localparam int ClockPulses = 130;

  real  vdd = 0.0;
  real  temp_c = 27.0;
  logic [3:0] codes [SAMPLES];
  logic clk = 1'b0;

  real high_v, low_v, rate_v_per_ns, t_top, t_low, t_end, step_ns;
  bit fall_only;
  int code;
  string code_file;

  // rail profile
  function automatic real rail(real t);
    if (t < 10000.0) return 1.8 * t / 10000.0;
    if (t < CalEndNs) return 1.8;
    if (t < t_top) return 1.8 + (high_v - 1.8) * (t - CalEndNs) / (t_top - CalEndNs);
    if (t < t_low) return high_v - rate_v_per_ns * (t - t_top);
    if (t < t_end) return low_v + rate_v_per_ns * (t - t_low);
    return high_v;
  endfunction

  // parts
  logic done [SAMPLES];
  real fall_v [SAMPLES];
  real rise_v [SAMPLES];
  real release_us [SAMPLES];
  logic [4:0] final_dac [SAMPLES];

  for (genvar i = 0; i < SAMPLES; i++) begin : part
    logic por_ok, ref_ok, cmp, cal_en, cal_done, rst_n;
    logic [4:0] dac;
    logic [3:0] trim;
    real vref, tap;

    blurail_monitor_model #(`MODEL_PARAMS, .SEED(SEED_BASE + 7919 * i), .MISMATCH(MISMATCH)) analog (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .cal_en(cal_en), .dac(dac),
        .cal_done(cal_done), .por_ok(por_ok), .ref_ok(ref_ok), .cmp(cmp), .rst_n(rst_n),
        .vref(vref), .tap(tap));

    bm_seq sequencer (
        .clk(clk), .por_ok(por_ok), .ref_ok(ref_ok), .cmp(cmp), .cal_en(cal_en), .dac(dac),
        .cal_done(cal_done));

    // power-up release
    initial begin
      release_us[i] = 0.0;
      wait (rst_n === 1'b1) release_us[i] = $realtime * 1e-3;
    end

    // first fall of rst_n after calibration, and the rise that follows it
    initial begin
      #1 trim = codes[i];
      done[i] = 1'b0;
      fall_v[i] = 0.0;
      rise_v[i] = 0.0;
      #(CalEndNs);
      if (rst_n !== 1'b1) wait (rst_n === 1'b1);
      @(negedge rst_n) fall_v[i] = rail($realtime);
      final_dac[i] = dac;
      done[i] = cal_done;
      @(posedge rst_n) rise_v[i] = rail($realtime);
    end
  end

  // 1 MHz clock, stopped once calibration is due to be over
  initial begin
    #500;
    repeat (ClockPulses) begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  initial begin
    if (!$value$plusargs("code=%d", code) && !$test$plusargs("codes=")) $fatal(1, "no +code");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "no +temp");
    if (!$value$plusargs("high=%f", high_v)) $fatal(1, "no +high");
    if (!$value$plusargs("low=%f", low_v)) $fatal(1, "no +low");
    if (!$value$plusargs("rate=%f", rate_v_per_ns)) $fatal(1, "no +rate (mV/us)");
    if (!$value$plusargs("step=%f", step_ns)) step_ns = 100.0;
    fall_only = $test$plusargs("fall_only");
    rate_v_per_ns = rate_v_per_ns * 1e-6;
    // one code for every part, or each part's own from a file
    if ($value$plusargs("codes=%s", code_file)) $readmemh(code_file, codes);
    else foreach (codes[i]) codes[i] = 4'(code);
    t_top = CalEndNs + 10000.0;
    t_low = t_top + (high_v - low_v) / rate_v_per_ns;
    t_end = t_low + (high_v - low_v) / rate_v_per_ns;

    // The rail holds still from 10 us to the end of calibration, so no events are made there.
    while ($realtime < (fall_only ? t_low : t_end)) begin
      vdd = rail($realtime);
      if ($realtime >= 10000.0 && $realtime < CalEndNs) #(CalEndNs - $realtime);
      else #(step_ns);
    end

    for (int i = 0; i < SAMPLES; i++)
      $display("sample %0d dac %0d cal_done %0d fall_v %.5f rise_v %.5f release_us %.3f",
               i, final_dac[i], done[i], fall_v[i], rise_v[i], release_us[i]);
    $finish;
  end

endmodule
