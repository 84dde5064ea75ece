// Real-number model of the analog part of blurail-monitor: reference, trimmed divider,
// comparator with its offset DAC and hysteresis, coarse POR and ref_ok. The parameters come
// from block simulations (bench/model.py writes them for one corner). Every output changes at
// a time computed from the inputs' last values, so the model has no clock or time step of its
// own; the comparator is a single pole whose crossing time is solved in closed form.

`timescale 1ns / 1ps

// Defaults are the fit at tt of the model bench (bench/model_bench.py, signoff sim of commit
// c492e86 with bm_ref, bm_comp and bm_dac extracted). The model bench writes its own.
module blurail_monitor_model #(
    // reference, at 27 C and a 1.8 V rail
    parameter real VREF_27         = 0.801398,
    parameter real VREF_TC1        = 5.4730e-06,     // V/K
    parameter real VREF_TC2        = 3.9162e-07,     // V/K^2
    parameter real VREF_LINE       = 0.0251711,      // V/V
    parameter real VREF_HEAD       = 1.19997,        // rail below which the loop starves, V
    parameter real VREF_SAG        = 0.728142,       // V/V below VREF_HEAD
    parameter real REF_START       = 0.759997,       // rail from which the loop carries current, V

    // ref_ok
    parameter real REFOK_FALL      = 1.22187,
    parameter real REFOK_RISE      = 1.22187,
    parameter real REFOK_DELAY     = 30007.0,        // release, ns
    parameter real REFOK_START     = 39530.0,        // earliest release after the rail passes REF_START, ns
    parameter real REFOK_FILTER    = 3383.0,         // low pulses shorter than this are ignored, ns

    // coarse POR
    parameter real POR_FALL        = 1.22268,
    parameter real POR_RISE        = 1.23858,
    parameter real POR_DELAY       = 3933.3,         // release, ns

    // divider, tap = vdd * DIV_RATIO / (1 + DIV_STEP * (trim - 8))
    parameter real DIV_RATIO       = 0.533333,
    parameter real DIV_STEP        = 0.0144937,

    // comparator threshold (tap - vref at which cmp switches), V
    parameter real OFFSET          = -0.00117514,    // code 16, cal_en low, hysteresis off
    parameter real DAC_W4          = 0.0268012,      // weight of each DAC bit
    parameter real DAC_W3          = 0.013602,
    parameter real DAC_W2          = 0.00681952,
    parameter real DAC_W1          = 0.00347272,
    parameter real DAC_W0          = 0.00172098,
    parameter real CAL_SHIFT       = -0.000917539,   // added while cal_en is high
    parameter real HYST_RISE       = 0.00758292,     // threshold raised while cmp is low
    parameter real HYST_FALL       = 0.00720118,     // threshold lowered while cmp is high
    parameter real TAU_RISE        = 787.5,          // pole, ns, towards cmp high
    parameter real TAU_FALL        = 976.5,          // towards cmp low
    parameter real NOISE           = 6.0414e-05,     // input-referred rms, an estimate from .noise

    // mismatch and noise, drawn once a part; MISMATCH off gives the nominal part, silent
    parameter real VREF_SIGMA      = 0.00948776,     // V
    parameter real DIV_SIGMA       = 0.000315163,    // share of the ratio
    parameter real OFFSET_SIGMA    = 0.00225579,     // V
    parameter real DAC_GAIN_SIGMA  = 0.0783135,      // share, common to every bit
    parameter real UNIT_SIGMA      = 0.0193406,      // share of one DAC unit
    parameter real HYST_RISE_SIGMA = 0.000598038,    // V
    parameter real HYST_FALL_SIGMA = 0.000549146,    // V
    parameter int  SEED            = 1,
    parameter bit  MISMATCH        = 1'b0
) (
    input  real        vdd,
    input  real        temp_c,
    input  logic [3:0] trim,
    input  logic       cal_en,
    input  logic [4:0] dac,
    input  logic       cal_done,
    output logic       por_ok,
    output logic       ref_ok,
    output logic       cmp,
    output logic       rst_n,
    output real        vref,
    output real        tap
);

  // draws of this part
  int  seed;
  real vref_error;
  real div_error;
  real offset_error;
  real weight [5];
  real gain;
  real hyst_rise;
  real hyst_fall;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    seed = SEED;
    weight[4] = DAC_W4;
    weight[3] = DAC_W3;
    weight[2] = DAC_W2;
    weight[1] = DAC_W1;
    weight[0] = DAC_W0;
    hyst_rise = HYST_RISE;
    hyst_fall = HYST_FALL;
    vref_error = 0.0;
    div_error = 0.0;
    offset_error = 0.0;
    if (MISMATCH) begin
      vref_error = VREF_SIGMA * gauss();
      div_error = DIV_SIGMA * gauss();
      offset_error = OFFSET_SIGMA * gauss();
      // bit i holds 2^i units, so its share of error shrinks as the root of that
      gain = 1.0 + DAC_GAIN_SIGMA * gauss();
      for (int i = 0; i < 5; i++)
        weight[i] = weight[i] * gain * (1.0 + UNIT_SIGMA / $sqrt(real'(1 << i)) * gauss());
      hyst_rise = hyst_rise + HYST_RISE_SIGMA * gauss();
      hyst_fall = hyst_fall + HYST_FALL_SIGMA * gauss();
    end
  end

  // reference and divider
  function automatic real reference(real rail, real temp);
    real dt, level;
    dt = temp - 27.0;
    if (rail < REF_START) return 0.0;
    level = VREF_27 + VREF_TC1 * dt + VREF_TC2 * dt * dt + VREF_LINE * (rail - 1.8) + vref_error;
    if (rail < VREF_HEAD) level = level - VREF_SAG * (VREF_HEAD - rail);
    return (level < 0.0) ? 0.0 : ((level > rail) ? rail : level);
  endfunction

  function automatic real divided(real rail, logic [3:0] code);
    return rail * DIV_RATIO * (1.0 + div_error) / (1.0 + DIV_STEP * (real'(code) - 8.0));
  endfunction

  // vref and tap are set by the comparator's event process below, which needs them anyway

  // comparator threshold
  function automatic real threshold(logic high);
    real level;
    level = OFFSET + offset_error + (cal_en ? CAL_SHIFT : 0.0);
    for (int i = 0; i < 5; i++)
      level = level + weight[i] * (real'(dac[i]) - (i == 4 ? 1.0 : 0.0));
    if (cal_done) level = level + (high ? -hyst_fall : hyst_rise);
    return level;
  endfunction

  // comparator pole
  // x follows the overdrive od with the pole of the direction that cmp would take, and
  // cmp flips when x crosses the noise draw of the latest input event. Each event gets a
  // new number, and an older scheduled flip whose number is stale is dropped.
  logic state = 1'b0;
  real  x = 0.0;
  real  od = 0.0;
  real  tau = 1000.0;
  real  noise = 0.0;
  real  t_last = 0.0;
  initial begin
    vref = 0.0;
    tap = 0.0;
  end
  int   event_id = 0;
  int   flip_id = 0;

  function automatic void advance();
    real now;
    now = $realtime;
    x = od + (x - od) * $exp(-(now - t_last) / tau);
    t_last = now;
  endfunction

  task automatic schedule();
    real wait_ns;
    // cal_en ties both inputs to vref
    od = (cal_en ? 0.0 : tap - vref) - threshold(state);
    tau = state ? TAU_FALL : TAU_RISE;
    event_id = event_id + 1;
    wait_ns = -1.0;
    if (!state && od > noise) wait_ns = (x >= noise) ? 0.0 : tau * $ln((od - x) / (od - noise));
    if (state && od < noise) wait_ns = (x <= noise) ? 0.0 : tau * $ln((x - od) / (noise - od));
    if (wait_ns >= 0.0) flip_id <= #(wait_ns) event_id;
  endtask

  always @(vdd, temp_c, trim, cal_en, dac, cal_done) begin
    vref = reference(vdd, temp_c);
    tap = divided(vdd, trim);
    advance();
    if (MISMATCH && NOISE > 0.0) noise = NOISE * gauss();
    schedule();
  end

  // The noise draw stays through a flip, so that a regenerated output does not fall back.
  always @(flip_id) begin
    if (flip_id == event_id) begin
      advance();
      state = !state;
      schedule();
    end
  end

  // no bias, no output
  assign cmp = state & (vdd >= REF_START);

  // coarse POR, asserted at once, released after its delay
  logic por_level = 1'b0;
  int   por_id = 0;
  int   por_release = 0;

  always @(vdd) por_level = vdd > (por_ok ? POR_FALL : POR_RISE);

  initial por_ok = 1'b0;
  always @(por_level) begin
    por_id = por_id + 1;
    if (!por_level) por_ok = 1'b0;
    else por_release <= #(POR_DELAY) por_id;
  end
  always @(por_release) if (por_release == por_id && por_level) por_ok = 1'b1;

  // ref_ok, released after its delay, asserted once the rail has been low for the filter time.
  // On a fast ramp the loop is still starting when the rail passes the threshold, so the
  // release also waits REFOK_START from the rail passing REF_START.
  logic ref_level = 1'b0;
  int   ref_id = 0;
  int   ref_change = 0;
  real  loop_start = -1.0;
  real  ref_wait;

  always @(vdd) begin
    if (vdd < REF_START) loop_start = -1.0;
    else if (loop_start < 0.0) loop_start = $realtime;
    ref_level = vdd > (ref_ok ? REFOK_FALL : REFOK_RISE);
  end

  initial ref_ok = 1'b0;
  always @(ref_level) begin
    ref_id = ref_id + 1;
    if (ref_level) begin
      ref_wait = loop_start + REFOK_START - $realtime;
      ref_change <= #(ref_wait > REFOK_DELAY ? ref_wait : REFOK_DELAY) ref_id;
    end else begin
      ref_change <= #(REFOK_FILTER) ref_id;
    end
  end
  always @(ref_change) if (ref_change == ref_id) ref_ok = ref_level;

  assign rst_n = por_ok & ref_ok & cmp & cal_done;

endmodule
