// Self-checking testbench of bm_seq around the real-number model of the analog part

`timescale 1ns / 1ps

// mismatch draws of every part, noise off so that each seed repeats exactly
`define PART_DRAWS \
    .OFFSET_SIGMA(0.003), .UNIT_SIGMA(0.03), .VREF_SIGMA(0.004), .DIV_SIGMA(0.002), \
    .HYST_RISE_SIGMA(0.001), .HYST_FALL_SIGMA(0.001), .NOISE(0.0), \
    .SEED(Seed), .MISMATCH(Mismatch)

module bm_model_part #(
    parameter int Index = 0,
    parameter int Seed = 1,
    parameter bit Mismatch = 1'b1,
    parameter bit LateRefOk = 1'b0
) (
    input  logic clk,
    output int   failures,
    output bit   finished
);

  localparam real RangeLow = 1.62;
  localparam real ReleaseLimitNs = 100000.0;
  localparam real RecoveryLimitNs = 10000.0;
  localparam real TripToleranceV = 0.001;
  localparam real BrownOutV = 1.40;
  localparam real DipV = 0.8;

  real vdd = 0.0;
  real temp_c = 27.0;
  logic [3:0] trim = 4'd8;
  logic por_ok, ref_ok, cmp, rst_n, cal_en, cal_done;
  logic [4:0] dac;
  real vref, tap;

  // analog part
  // One part has ref_ok tripping above the POR, as bm_ref does at ss_cold (1.30 V), so that a
  // starved reference can be met with por_ok high.
  if (LateRefOk) begin : core
    blurail_monitor_model #(`PART_DRAWS, .REFOK_FALL(1.30), .REFOK_RISE(1.35)) analog (.*);
  end else begin : core
    blurail_monitor_model #(`PART_DRAWS) analog (.*);
  end

  bm_seq sequencer (.*);

  // expectations from the part's own parameters and draws
  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real input_level(real rail, int code);
    real dt, level, divided;
    dt = temp_c - 27.0;
    level = core.analog.VREF_27 + core.analog.VREF_TC1 * dt + core.analog.VREF_TC2 * dt * dt
          + core.analog.VREF_LINE * (rail - 1.8) + core.analog.vref_error;
    if (rail < core.analog.VREF_HEAD)
      level = level - core.analog.VREF_SAG * (core.analog.VREF_HEAD - rail);
    divided = rail * core.analog.DIV_RATIO * (1.0 + core.analog.div_error)
            / (1.0 + core.analog.DIV_STEP * (real'(code) - 8.0));
    return divided - level;
  endfunction

  function automatic real threshold(logic [4:0] code);
    real level;
    level = core.analog.OFFSET + core.analog.offset_error;
    for (int i = 0; i < 5; i++)
      level = level + core.analog.weight[i] * (real'(code[i]) - (i == 4 ? 1.0 : 0.0));
    return level;
  endfunction

  // Bisection above the reference's headroom, where the input rises with the rail
  function automatic real trip_rail(real level, int code);
    real low, high, middle;
    low = core.analog.VREF_HEAD;
    high = 3.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (input_level(middle, code) < level) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real falling_trip(logic [4:0] code, int trim_code);
    return trip_rail(threshold(code) - core.analog.hyst_fall, trim_code);
  endfunction

  function automatic real rising_trip(logic [4:0] code, int trim_code);
    return trip_rail(threshold(code) + core.analog.hyst_rise, trim_code);
  endfunction

  // The code that nulls the drawn offset with a DAC of nominal weights
  function automatic int ideal_code();
    real residual, best;
    int found;
    best = 1.0;
    found = 0;
    for (int code = 0; code < 32; code++) begin
      residual = core.analog.OFFSET + core.analog.offset_error - core.analog.DAC_W4
               + core.analog.DAC_W4 * code[4] + core.analog.DAC_W3 * code[3]
               + core.analog.DAC_W2 * code[2] + core.analog.DAC_W1 * code[1]
               + core.analog.DAC_W0 * code[0];
      if (magnitude(residual) < best) begin
        best = magnitude(residual);
        found = code;
      end
    end
    return found;
  endfunction

  // rail, in steps of at most 0.2 mV and 100 ns
  task automatic ramp(input real target, input real rate_v_per_us);
    real start, duration;
    int steps;
    start = vdd;
    duration = magnitude(target - start) / rate_v_per_us * 1000.0;
    steps = int'($ceil(magnitude(target - start) / 0.0002));
    if (steps < int'($ceil(duration / 100.0))) steps = int'($ceil(duration / 100.0));
    if (steps < 1) steps = 1;
    for (int step = 1; step <= steps; step++) begin
      #(duration / steps);
      vdd = start + (target - start) * step / steps;
    end
  endtask

  task automatic hold(input real ns);
    #(ns);
  endtask

  // event records, cleared at the start of each case
  int rst_rises, rst_falls, cal_en_rises, cal_done_rises, cal_done_falls;
  int por_falls, ref_falls, dac_changes;
  real rst_rise_t, rst_rise_v, rst_fall_v, cal_done_t, cal_done_v, range_t;
  real rail_before;

  task automatic clear();
    rst_rises = 0;
    rst_falls = 0;
    cal_en_rises = 0;
    cal_done_rises = 0;
    cal_done_falls = 0;
    por_falls = 0;
    ref_falls = 0;
    dac_changes = 0;
    rst_rise_t = -1.0;
    cal_done_t = -1.0;
    range_t = -1.0;
  endtask

  initial clear();

  always @(posedge rst_n) begin
    rst_rises++;
    if (rst_rises == 1) begin
      rst_rise_t = $realtime;
      rst_rise_v = vdd;
    end
  end

  always @(negedge rst_n) begin
    rst_falls++;
    if (rst_falls == 1) rst_fall_v = vdd;
  end

  always @(posedge cal_en) cal_en_rises++;
  always @(negedge por_ok) por_falls++;
  always @(negedge ref_ok) ref_falls++;
  always @(dac) dac_changes++;

  always @(posedge cal_done) begin
    cal_done_rises++;
    cal_done_t = $realtime;
    cal_done_v = vdd;
  end
  always @(negedge cal_done) cal_done_falls++;

  // last upward crossing of the bottom of the operating range
  initial rail_before = 0.0;
  always @(vdd) begin
    if (vdd >= RangeLow && rail_before < RangeLow) range_t = $realtime;
    rail_before = vdd;
  end

  // checks that hold all the time
  bit powered = 1'b0;
  always @(posedge por_ok) powered = 1'b1;

  always @(cal_en, dac, cal_done)
    if (powered && ($isunknown(cal_en) || $isunknown(dac) || $isunknown(cal_done)))
      fail("monitor", $sformatf("unknown output: cal_en=%b dac=%b cal_done=%b", cal_en, dac,
                                cal_done));

  always @(rst_n)
    if (rst_n === 1'b1 && cal_done !== 1'b1) fail("monitor", "rst_n released before cal_done");

  // The reset of a starved reference is asynchronous, so cal_en is looked at 1 ns later.
  always @(posedge cal_en)
    if (ref_ok !== 1'b1) fail("monitor", "search started with ref_ok low");
  always @(negedge ref_ok) begin
    #1;
    if (cal_en === 1'b1) fail("monitor", "search still running with ref_ok low");
  end

  task automatic fail(input string name, input string message);
    failures++;
    $display("FAIL part %0d (seed %0d) %s at %.1f us: %s", Index, Seed, name, $realtime / 1000.0,
             message);
  endtask

  task automatic check_count(input string name, input string what, input int count,
                             input int expected);
    if (count != expected)
      fail(name, $sformatf("%s %0d times, expected %0d", what, count, expected));
  endtask

  task automatic check_code(input string name);
    int ideal;
    ideal = ideal_code();
    if ($isunknown(dac) || int'(dac) - ideal > 1 || ideal - int'(dac) > 1)
      fail(name, $sformatf("code %0d, ideal %0d for a drawn offset of %.2f mV", dac, ideal,
                           (core.analog.OFFSET + core.analog.offset_error) * 1e3));
  endtask

  task automatic check_release(input string name, input real limit_ns);
    if (rst_rise_t < 0.0) fail(name, "rst_n not released");
    else if (range_t < 0.0) fail(name, "rail never crossed the bottom of the range");
    else if (rst_rise_t - range_t > limit_ns)
      fail(name, $sformatf("released %.1f us after the rail passed %.2f V, limit %.0f us",
                           (rst_rise_t - range_t) / 1000.0, RangeLow, limit_ns / 1000.0));
  endtask

  task automatic check_trip(input string name, input real measured, input real expected);
    if (magnitude(measured - expected) > TripToleranceV)
      fail(name, $sformatf("trip at %.4f V, expected %.4f V", measured, expected));
  endtask

  task automatic report(input string name, input string message);
    $display("part %0d %s: %s", Index, name, message);
  endtask

  // A new search from a POR: one cal_en pulse, cal_done once, a code near the ideal one
  task automatic check_search(input string name);
    check_count(name, "cal_en rose", cal_en_rises, 1);
    check_count(name, "cal_done rose", cal_done_rises, 1);
    check_count(name, "rst_n rose", rst_rises, 1);
    if (cal_done !== 1'b1) fail(name, "cal_done low at the end");
    if (rst_rise_t >= 0.0 && rst_rise_t < cal_done_t) fail(name, "rst_n released before cal_done");
    check_code(name);
    check_release(name, ReleaseLimitNs);
  endtask

  // cases

  task automatic power_up();
    clear();
    ramp(1.8, 0.18);
    hold(150000.0);
    check_search("power_up");
    report("power_up", $sformatf(
           "code %0d, ideal %0d, residual %.2f mV, released %.1f us after %.2f V",
           dac, ideal_code(), threshold(dac) * 1e3, (rst_rise_t - range_t) / 1000.0, RangeLow));
  endtask

  task automatic brown_out();
    logic [4:0] kept;
    real rate, fall_expected, rise_expected;
    kept = dac;
    rate = 0.01;
    fall_expected = falling_trip(kept, trim) - rate * core.analog.TAU_FALL / 1000.0;
    rise_expected = rising_trip(kept, trim) + rate * core.analog.TAU_RISE / 1000.0;
    clear();
    ramp(BrownOutV, rate);
    hold(20000.0);
    ramp(1.8, rate);
    hold(20000.0);
    check_count("brown_out", "rst_n fell", rst_falls, 1);
    check_count("brown_out", "rst_n rose", rst_rises, 1);
    check_count("brown_out", "cal_en rose", cal_en_rises, 0);
    check_count("brown_out", "cal_done fell", cal_done_falls, 0);
    check_count("brown_out", "the code changed", dac_changes, 0);
    if (rst_falls > 0) check_trip("brown_out", rst_fall_v, fall_expected);
    if (rst_rises > 0) check_trip("brown_out", rst_rise_v, rise_expected);
    check_release("brown_out", RecoveryLimitNs);
    report("brown_out", $sformatf("fell at %.4f V, rose at %.4f V, code %0d kept", rst_fall_v,
                                  rst_rise_v, dac));
  endtask

  task automatic trim_span();
    int codes[3];
    real measured[3], expected[3];
    real rate;
    logic [4:0] kept;
    codes = '{8, 0, 15};
    rate = 0.001;
    kept = dac;
    clear();
    for (int k = 0; k < 3; k++) begin
      trim = 4'(codes[k]);
      hold(5000.0);
      expected[k] = falling_trip(kept, codes[k]) - rate * core.analog.TAU_FALL / 1000.0;
      rst_falls = 0;
      ramp(expected[k] + 0.02, 0.01);
      ramp(expected[k] - 0.02, rate);
      measured[k] = (rst_falls > 0) ? rst_fall_v : 0.0;
      if (rst_falls == 0) fail("trim", $sformatf("no reset at code %0d", codes[k]));
      ramp(1.8, 0.01);
      hold(20000.0);
    end
    trim = 4'd8;
    hold(5000.0);
    check_trip("trim code 8", measured[0], expected[0]);
    for (int k = 1; k < 3; k++)
      if (magnitude((measured[k] - measured[0]) - (expected[k] - expected[0])) > TripToleranceV)
        fail("trim", $sformatf("code %0d moved the trip by %.1f mV, expected %.1f mV", codes[k],
                               (measured[k] - measured[0]) * 1e3,
                               (expected[k] - expected[0]) * 1e3));
    check_count("trim", "cal_en rose", cal_en_rises, 0);
    check_count("trim", "cal_done fell", cal_done_falls, 0);
    check_count("trim", "the code changed", dac_changes, 0);
    report("trim", $sformatf(
           "falling trip %.4f V at code 8, %+.2f %% at code 0, %+.2f %% at code 15", measured[0],
           (measured[1] / measured[0] - 1.0) * 100.0, (measured[2] / measured[0] - 1.0) * 100.0));
  endtask

  task automatic por_dip();
    clear();
    ramp(DipV, 1.0);
    hold(20000.0);
    ramp(1.8, 1.0);
    hold(150000.0);
    check_count("por_dip", "cal_done fell", cal_done_falls, 1);
    if (por_falls == 0) fail("por_dip", "por_ok stayed high");
    check_search("por_dip");
    report("por_dip", $sformatf("code %0d, released %.1f us after %.2f V", dac,
                                (rst_rise_t - range_t) / 1000.0, RangeLow));
  endtask

  // Between the two thresholds when ref_ok trips above the POR, else below both
  task automatic starved_ref();
    real level, limit;
    bit window;
    string cause;
    ramp(0.0, 1.0);
    hold(20000.0);
    clear();
    window = core.analog.REFOK_FALL > core.analog.POR_FALL + 0.01;
    level = window ? 0.5 * (core.analog.REFOK_FALL + core.analog.POR_FALL)
          : ((core.analog.REFOK_FALL < core.analog.POR_FALL) ? core.analog.REFOK_FALL
                                                               : core.analog.POR_FALL) - 0.1;
    ramp(1.8, 0.18);
    limit = $realtime + 150000.0;
    while (cal_en !== 1'b1 && $realtime < limit) hold(100.0);
    if (cal_en !== 1'b1) begin
      fail("starved_ref", "no search to dip into");
      return;
    end
    hold(10000.0);
    if (cal_en !== 1'b1) fail("starved_ref", "search over before the dip");
    ramp(level, 1.0);
    hold(3.0 * core.analog.REFOK_FILTER);
    if (cal_en !== 1'b0) fail("starved_ref", $sformatf("search still running at %.3f V", level));
    if (window && por_falls != 0) fail("starved_ref", $sformatf("POR tripped at %.3f V", level));
    ramp(1.8, 1.0);
    hold(150000.0);
    check_count("starved_ref", "cal_en rose", cal_en_rises, 2);
    check_count("starved_ref", "cal_done rose", cal_done_rises, 1);
    check_count("starved_ref", "rst_n rose", rst_rises, 1);
    if (ref_falls == 0) fail("starved_ref", "ref_ok never fell");
    if (cal_done !== 1'b1) fail("starved_ref", "cal_done low at the end");
    check_code("starved_ref");
    check_release("starved_ref", ReleaseLimitNs);
    cause = window ? "ref_ok alone" : "below the POR";
    report("starved_ref", $sformatf("dip to %.3f V (%s), code %0d, released %.1f us after %.2f V",
                                    level, cause, dac, (rst_rise_t - range_t) / 1000.0, RangeLow));
  endtask

  // Calibration starts at the raw trip and lasts about 46 us, so on this ramp it ends some
  // 8 mV higher, inside the band for a part whose offset is not far positive.
  task automatic slow_ramp();
    real raw, rising, falling;
    string where;
    ramp(0.0, 1.0);
    hold(20000.0);
    clear();
    raw = trip_rail(threshold(5'd16), trim);
    ramp(raw - 0.04, (raw - 0.04) / 10.0);
    ramp(raw + 0.07, 0.00018);
    rising = rising_trip(dac, trim);
    falling = falling_trip(dac, trim);
    check_count("slow_ramp", "rst_n rose", rst_rises, 1);
    check_count("slow_ramp", "cal_en rose", cal_en_rises, 1);
    if (rst_rises > 0 && rst_rise_v < rising)
      fail("slow_ramp", $sformatf("released at %.4f V, below the rising trip of %.4f V",
                                  rst_rise_v, rising));
    check_code("slow_ramp");
    where = (cal_done_v >= rising) ? "above" : ((cal_done_v > falling) ? "inside" : "below");
    report("slow_ramp", $sformatf(
           "cal_done at %.4f V, %s the band %.4f to %.4f V, released at %.4f V (%+.2f mV)",
           cal_done_v, where, falling, rising, rst_rise_v, (rst_rise_v - rising) * 1e3));
  endtask

  initial begin
    failures = 0;
    finished = 1'b0;
    power_up();
    brown_out();
    trim_span();
    por_dip();
    starved_ref();
    slow_ramp();
    finished = 1'b1;
  end

endmodule

module tb_bm_seq_model;

  localparam int Parts = 6;
  localparam int SeedBase = 11;

  logic clk = 1'b0;
  int failures = 0;
  int finished = 0;

  // 1 MHz clock
  always #500 clk = ~clk;

  // part 0 is nominal, the last one has ref_ok above the POR
  for (genvar i = 0; i < Parts; i++) begin : part
    int part_failures;
    bit part_finished;

    bm_model_part #(
        .Index(i),
        .Seed(SeedBase + 7919 * i),
        .Mismatch(i != 0),
        .LateRefOk(i == Parts - 1)
    ) unit (
        .clk(clk),
        .failures(part_failures),
        .finished(part_finished)
    );

    always @(posedge part_finished) begin
      failures += part_failures;
      finished++;
    end
  end

  initial begin
    wait (finished == Parts);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #20ms;
    $display("FAIL: watchdog, %0d of %0d parts finished", finished, Parts);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
