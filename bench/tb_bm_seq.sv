// Self-checking testbench of bm_seq with a behavioural comparator

`timescale 1ns / 1ps

module tb_bm_seq;

  localparam real LsbMv = 1.3;
  localparam int RecoveryNs = 3800;
  localparam int ReleaseToCalEn = 12;
  localparam int CalEnClocks = 32;
  localparam int CalEnToDone = 4;
  localparam int DoneToCode = 2;

  logic clk;
  logic por_ok;
  logic ref_ok;
  logic cmp;
  logic cal_en;
  logic [4:0] dac;
  logic cal_done;

  bm_seq dut (
      .clk(clk),
      .por_ok(por_ok),
      .ref_ok(ref_ok),
      .cmp(cmp),
      .cal_en(cal_en),
      .dac(dac),
      .cal_done(cal_done)
  );

  int failures = 0;
  int reset_unknowns = 0;
  int edges = 0;
  bit checking = 0;

  // 1 MHz clock
  initial begin
    clk = 0;
    forever #500 clk = ~clk;
  end

  always @(posedge clk) edges++;

  // Comparator model
  // With cal_en high both inputs sit on vref, and raising the code lowers the effective
  // input by one LSB a step, shifted by half an LSB. After every change of code or cal_en
  // the output shows the wrong answer for RecoveryNs, as after an overload.
  real offset_mv = 0.0;
  logic rail_good = 1'b1;
  time changed_at = 0;

  function automatic logic ideal_cmp(input logic [4:0] code, input logic calibrating);
    if (calibrating) return (offset_mv - (real'(code) - 15.5) * LsbMv) > 0.0;
    return rail_good;
  endfunction

  always @(dac or cal_en) changed_at = $time;

  initial begin
    cmp = 1'b0;
    forever begin
      #10;
      if ($isunknown(dac) || $isunknown(cal_en)) cmp = 1'b0;
      else if ($time - changed_at < RecoveryNs) cmp = ~ideal_cmp(dac, cal_en);
      else cmp = ideal_cmp(dac, cal_en);
    end
  end

  // The largest code that still reads high, found without any search
  function automatic int expected_code(input real offset);
    int best = 0;
    for (int code = 0; code < 32; code++)
      if (offset - (real'(code) - 15.5) * LsbMv > 0.0) best = code;
    return best;
  endfunction

  // Event recorders
  int cal_en_rise_edge = -1;
  int cal_en_fall_edge = -1;
  int cal_done_edge = -1;
  int cal_en_rises = 0;
  int code_edge = -1;
  logic [4:0] dac_at_done = 'x;

  always @(posedge cal_en) begin
    cal_en_rise_edge = edges;
    cal_en_rises++;
  end
  always @(negedge cal_en) if (cal_en_rise_edge >= 0) cal_en_fall_edge = edges;
  always @(posedge cal_done) begin
    cal_done_edge = edges;
    dac_at_done = dac;
  end
  always @(dac) if (cal_done === 1'b1) code_edge = edges;

  task automatic clear_records();
    cal_en_rise_edge = -1;
    cal_en_fall_edge = -1;
    cal_done_edge = -1;
    cal_en_rises = 0;
    code_edge = -1;
    dac_at_done = 'x;
  endtask

  // Unknowns on the outputs, from the first reset on
  always @(clk or cal_en or dac or cal_done)
    if (checking && ($isunknown(cal_en) || $isunknown(dac) || $isunknown(cal_done)))
      reset_unknowns++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  task automatic expect_reset_state(input string where);
    if (cal_en !== 1'b0 || cal_done !== 1'b0 || dac !== 5'd16)
      fail($sformatf("%s: cal_en=%b cal_done=%b dac=%0d, expected 0 0 16", where, cal_en,
                     cal_done, dac));
  endtask

  task automatic power_on_reset();
    por_ok = 1'b0;
    #2000;
    expect_reset_state("held in POR");
    clear_records();
  endtask

  // Release at a time that is not on a clock edge, then check every step of the sequence
  task automatic check_sequence(input string name, input int release_edge, input real offset);
    int expected = expected_code(offset);
    if (cal_done !== 1'b1) fail($sformatf("%s: cal_done never rose", name));
    if (cal_en_rises != 1) fail($sformatf("%s: cal_en rose %0d times", name, cal_en_rises));
    if (cal_en_rise_edge - release_edge != ReleaseToCalEn)
      fail($sformatf("%s: cal_en rose %0d clocks after release, expected %0d", name,
                     cal_en_rise_edge - release_edge, ReleaseToCalEn));
    if (cal_en_fall_edge - cal_en_rise_edge != CalEnClocks)
      fail($sformatf("%s: cal_en high for %0d clocks, expected %0d", name,
                     cal_en_fall_edge - cal_en_rise_edge, CalEnClocks));
    if (cal_done_edge - cal_en_fall_edge != CalEnToDone)
      fail($sformatf("%s: cal_done %0d clocks after cal_en fell, expected %0d", name,
                     cal_done_edge - cal_en_fall_edge, CalEnToDone));
    if (dac_at_done !== 5'd31)
      fail($sformatf("%s: code %0d as hysteresis came on, expected 31", name, dac_at_done));
    if (expected != 31 && code_edge - cal_done_edge != DoneToCode)
      fail($sformatf("%s: found code %0d clocks after cal_done, expected %0d", name,
                     code_edge - cal_done_edge, DoneToCode));
    if (dac !== 5'(expected))
      fail($sformatf("%s: offset %.2f mV gave code %0d, expected %0d", name, offset, dac,
                     expected));
    $display("%s: offset %.2f mV, code %0d (expected %0d), cal_en %0d..%0d, cal_done at %0d clocks",
             name, offset, dac, expected, cal_en_rise_edge - release_edge,
             cal_en_fall_edge - release_edge, cal_done_edge - release_edge);
  endtask

  task automatic calibrate(input string name, input real offset);
    int release_edge;
    power_on_reset();
    offset_mv = offset;
    rail_good = 1'b1;
    ref_ok = 1'b1;
    @(posedge clk);
    #137 por_ok = 1'b1;
    release_edge = edges;
    repeat (80) @(posedge clk);
    check_sequence(name, release_edge, offset);
  endtask

  int random_seed = 11;
  real random_offset;

  initial begin
    por_ok = 1'b0;
    ref_ok = 1'b0;
    #1;
    checking = 1;
    if ($isunknown(cal_en) || $isunknown(dac) || $isunknown(cal_done)) reset_unknowns++;
    expect_reset_state("asynchronous reset before the first clock");

    // Searches over the DAC span and beyond it
    calibrate("offset_pos", 7.3);
    calibrate("offset_neg", -12.1);
    calibrate("offset_small_pos", 0.2);
    calibrate("offset_small_neg", -0.2);
    calibrate("offset_mid", 0.7);
    calibrate("offset_over_top", 25.0);
    calibrate("offset_under_bottom", -25.0);
    for (int trial = 0; trial < 8; trial++) begin
      random_offset = ($dist_uniform(random_seed, -20000, 20000)) / 1000.0;
      calibrate($sformatf("offset_random%0d", trial), random_offset);
    end

    // The wait restarts when cmp drops
    begin : cmp_glitch
      int return_edge;
      power_on_reset();
      offset_mv = 4.0;
      ref_ok = 1'b1;
      rail_good = 1'b1;
      #300 por_ok = 1'b1;
      repeat (5) @(posedge clk);
      #200 rail_good = 1'b0;
      #2000 rail_good = 1'b1;
      return_edge = edges;
      if (cal_en_rises != 0) fail("cmp_glitch: cal_en rose with cmp low");
      repeat (80) @(posedge clk);
      if (cal_en_rise_edge - return_edge != ReleaseToCalEn - 2)
        fail($sformatf("cmp_glitch: cal_en rose %0d clocks after cmp returned, expected %0d",
                       cal_en_rise_edge - return_edge, ReleaseToCalEn - 2));
      if (dac !== 5'(expected_code(4.0)) || cal_done !== 1'b1) fail("cmp_glitch: wrong result");
    end

    // A starved reference at release holds the sequence
    begin : ref_late
      int release_edge;
      power_on_reset();
      offset_mv = -3.0;
      rail_good = 1'b1;
      ref_ok = 1'b0;
      #300 por_ok = 1'b1;
      repeat (40) @(posedge clk);
      if (cal_en_rises != 0 || cal_done !== 1'b0) fail("ref_late: ran with ref_ok low");
      expect_reset_state("ref_late, ref_ok low");
      #250 ref_ok = 1'b1;
      release_edge = edges;
      repeat (80) @(posedge clk);
      check_sequence("ref_late", release_edge, -3.0);
    end

    // A ref_ok dip in the wait restarts it
    begin : ref_dip_wait
      int release_edge;
      power_on_reset();
      offset_mv = 9.9;
      rail_good = 1'b1;
      ref_ok = 1'b1;
      #300 por_ok = 1'b1;
      repeat (6) @(posedge clk);
      #400 ref_ok = 1'b0;
      #1 expect_reset_state("ref_dip_wait, ref_ok low");
      #299 ref_ok = 1'b1;
      release_edge = edges;
      repeat (80) @(posedge clk);
      check_sequence("ref_dip_wait", release_edge, 9.9);
    end

    // A ref_ok dip in the search restarts everything
    begin : ref_dip_search
      int release_edge;
      power_on_reset();
      offset_mv = -6.6;
      rail_good = 1'b1;
      ref_ok = 1'b1;
      #300 por_ok = 1'b1;
      repeat (24) @(posedge clk);
      if (cal_en !== 1'b1) fail("ref_dip_search: not searching when expected");
      #100 ref_ok = 1'b0;
      #1 expect_reset_state("ref_dip_search, ref_ok low");
      #1500 ref_ok = 1'b1;
      clear_records();
      release_edge = edges;
      repeat (80) @(posedge clk);
      check_sequence("ref_dip_search", release_edge, -6.6);
    end

    // After cal_done neither ref_ok nor cmp matters, and the POR clears it
    begin : after_done
      logic [4:0] kept;
      kept = dac;
      ref_ok = 1'b0;
      rail_good = 1'b0;
      repeat (10) @(posedge clk);
      if (cal_done !== 1'b1 || cal_en !== 1'b0 || dac !== kept)
        fail("after_done: ref_ok or cmp low disturbed a finished calibration");
      ref_ok = 1'b1;
      rail_good = 1'b1;
      repeat (5) @(posedge clk);
      #250 por_ok = 1'b0;
      #1 expect_reset_state("after_done, POR low");
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // Watchdog
  initial begin
    #50ms;
    $display("FAIL: watchdog");
    failures++;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
