// ---------------------------------------------------------------------------
// soar_cal_tb.sv    self-checking testbench of the calibration logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module soar_cal_tb #(parameter int COUNT_BITS = 6);

  localparam real        PERIOD   = 4.0;
  localparam real        STEP     = 3.2;
  localparam real        COUNT_NS = PERIOD * (2 ** COUNT_BITS);
  localparam logic [4:0] CENTRE   = 5'b10000;

  logic        clk_cal = 1'b0;
  logic        pd      = 1'b0;
  logic        por     = 1'b0;
  logic        clk_ok  = 1'b1;
  logic [6:0]  dec     = '0;
  logic        cal;
  logic [34:0] trim;
  logic        valid;

  soar_cal #(.COUNT_BITS(COUNT_BITS)) dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  logic clock_running = 1'b1;

  always #(PERIOD / 2) clk_cal = ~clk_cal;

  // The detector drops clk_ok a few ns after the 2 GHz clock stops.
  always @(clock_running) clk_ok <= #7 clock_running;

  // ---------------------------------------------------------------------------
  // Comparator stand-ins
  // ---------------------------------------------------------------------------
  // In cal mode dec[k-1] is 1 while the threshold of channel k sits below zero.
  // Each channel answers after its own delay, off the clk_cal grid. In normal
  // mode the decisions follow a random input, and without the 2 GHz clock the
  // latches hold their last state.
  real offset [7];
  logic normal_tick = 1'b0;
  int   seed        = 11;

  always #1.37 if (!cal && !pd) normal_tick = ~normal_tick;

  for (genvar k = 0; k < 7; k++) begin : comparator
    always @(trim[5*k +: 5], cal, pd, clock_running, normal_tick, offset[k])
      if (pd)
        dec[k] <= #0.3 1'b0;
      else if (clock_running && cal && ^trim[5*k +: 5] === 1'bx)
        dec[k] <= #0.3 1'bx;
      else if (clock_running && cal)
        dec[k] <= #(2.1 + 0.23 * k) ((trim[5*k +: 5] - 15.5) * STEP + offset[k] < 0.0);
      else if (clock_running)
        dec[k] <= #0.5 $random(seed) & 1;
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  int      failures    = 0;
  int      unknowns    = 0;
  int      code_moves  = 0;
  int      valid_rises = 0;
  bit      reset_seen  = 1'b0;
  realtime valid_rise  = -1.0;

  always @(posedge por) #0.001 reset_seen = 1'b1;

  // $isunknown misreads part-selects and concatenations in Icarus 13, so the
  // reduction XOR is used instead.
  always @(cal, trim, valid, reset_seen)
    if (reset_seen && ^{cal, trim, valid} === 1'bx) unknowns++;

  always @(trim)
    if (valid === 1'b1 && !pd && !por) code_moves++;

  always @(posedge valid) begin
    valid_rises++;
    valid_rise = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  task automatic set_offsets(input real o1, o2, o3, o4, o5, o6, o7);
    offset[0] = o1; offset[1] = o2; offset[2] = o3; offset[3] = o4;
    offset[4] = o5; offset[5] = o6; offset[6] = o7;
  endtask

  // largest code whose threshold is still below zero
  function automatic int expected_code(input real offset_mv);
    expected_code = 0;
    for (int code = 0; code < 32; code++)
      if ((code - 15.5) * STEP + offset_mv < 0.0) expected_code = code;
  endfunction

  function automatic string code_errors();
    string text = "";
    for (int k = 0; k < 7; k++)
      if (trim[5*k +: 5] !== expected_code(offset[k]))
        text = {text, $sformatf(" channel %0d has %0d, expected %0d;", k + 1, trim[5*k +: 5],
                                expected_code(offset[k]))};
    return text;
  endfunction

  function automatic string code_list();
    string text = "";
    for (int k = 0; k < 7; k++)
      text = {text, $sformatf(" %0d", trim[5*k +: 5])};
    return text;
  endfunction

  task automatic pulse_por(output realtime fall);
    por = 1'b1;
    #20.3;
    por  = 1'b0;
    fall = $realtime;
  endtask

  // release pd a given time after a clk_cal edge, return the time to the next edge
  task automatic release_pd(input real delay, output realtime fall, output realtime phase);
    @(posedge clk_cal);
    #(delay);
    pd   = 1'b0;
    fall = $realtime;
    @(posedge clk_cal);
    phase = $realtime - fall;
  endtask

  // valid risen once, within [earliest, latest] after mark, with the right codes
  task automatic check_calibration(input string name, input realtime mark, input real earliest,
                                   input real latest, input int rises);
    string errors = code_errors();
    real   delay  = valid_rise - mark;
    if (valid_rises != rises)
      report(name, 0, $sformatf("valid rose %0d times, expected %0d", valid_rises, rises));
    else if (valid !== 1'b1 || cal !== 1'b0)
      report(name, 0, $sformatf("valid %b, cal %b after the search", valid, cal));
    else if (delay < earliest || delay > latest)
      report(name, 0, $sformatf("valid %.1f ns after the start, window %.1f to %.1f ns",
                                delay, earliest, latest));
    else if (errors != "")
      report(name, 0, {"wrong codes:", errors});
    else
      report(name, 1, $sformatf("valid %.1f ns after the start (window %.1f to %.1f ns), codes%s",
                                delay, earliest, latest, code_list()));
  endtask

  task automatic check_powered_down(input string name);
    if (valid !== 1'b0 || cal !== 1'b0 || trim !== {7{CENTRE}})
      report(name, 0, $sformatf("in power-down valid %b, cal %b, codes%s", valid, cal, code_list()));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  realtime mark;
  realtime phase;
  int      rises;
  string   found;

  initial begin
    set_offsets(-40, -25, -7, 3, 12, 31, 44);

    // reset from unknown flops with pd low
    #7.1;
    por = 1'b1;
    #0.1;
    report("reset", valid === 1'b0 && cal === 1'b0 && trim === {7{CENTRE}},
           $sformatf("valid %b, cal %b, codes%s with por asserted", valid, cal, code_list()));
    #20.2;
    por  = 1'b0;
    mark = $realtime;

    // power-up with pd low
    #(COUNT_NS + 40 * PERIOD);
    check_calibration("powerup_pd_low", mark, COUNT_NS, COUNT_NS + 33 * PERIOD, 1);

    // codes of every channel
    found = "";
    for (int k = 0; k < 7; k++)
      found = {found, $sformatf(" %0d (%0d)", trim[5*k +: 5], expected_code(offset[k]))};
    report("codes", code_errors() == "", {"found (expected) for channels 1 to 7:", found});

    // por during the count
    valid_rises = 0;
    pulse_por(mark);
    #(COUNT_NS / 2);
    rises = valid_rises;
    pulse_por(mark);
    #(COUNT_NS + 40 * PERIOD);
    if (rises != 0)
      report("por_during_count", 0, "valid rose before the count restarted");
    else
      check_calibration("por_during_count", mark, COUNT_NS, COUNT_NS + 33 * PERIOD, 1);

    // power-up with pd held high past the count
    pd = 1'b1;
    valid_rises = 0;
    set_offsets(31, -7, 44, -40, 3, -25, 12);
    pulse_por(mark);
    #(COUNT_NS + 50 * PERIOD);
    check_powered_down("powerup_pd_high");
    release_pd(0.05, mark, phase);
    #(40 * PERIOD);
    check_calibration("powerup_pd_high", mark, 30 * PERIOD, 33 * PERIOD + phase, 1);

    // pd released during the count
    pd = 1'b1;
    valid_rises = 0;
    pulse_por(mark);
    #(COUNT_NS / 2);
    pd = 1'b0;
    #(COUNT_NS / 2 + 40 * PERIOD);
    check_calibration("pd_release_during_count", mark, COUNT_NS, COUNT_NS + 33 * PERIOD, 1);

    // pd asserted during calibration
    pd = 1'b1;
    #50;
    valid_rises = 0;
    release_pd(0.8, mark, phase);
    #(15 * PERIOD);
    pd   = 1'b1;
    #1;
    set_offsets(-44, -31, -12, -3, 7, 25, 40);
    check_powered_down("pd_during_calibration");
    #50;
    release_pd(1.7, mark, phase);
    #(40 * PERIOD);
    check_calibration("pd_during_calibration", mark, 30 * PERIOD, 33 * PERIOD + phase, 1);

    // clk_ok held low
    pd = 1'b1;
    clock_running = 1'b0;
    #50;
    valid_rises = 0;
    release_pd(2.9, mark, phase);
    #2000;
    report("clk_ok_missing", valid_rises == 0 && valid === 1'b0 && cal === 1'b1,
           $sformatf("valid rose %0d times, cal %b after 2 us without the clock", valid_rises, cal));

    // clk_ok late
    pd = 1'b1;
    set_offsets(12, 44, -25, 31, -40, -7, 3);
    #50;
    valid_rises = 0;
    release_pd(1.1, mark, phase);
    #300;
    rises = valid_rises;
    clock_running = 1'b1;
    mark = $realtime;
    #(40 * PERIOD);
    if (rises != 0)
      report("clk_ok_late", 0, "valid rose before clk_ok");
    else
      check_calibration("clk_ok_late", mark, 20 * PERIOD, 33 * PERIOD, 1);

    // clk_ok falling during the search
    pd = 1'b1;
    set_offsets(-40, -25, -7, 3, 12, 31, 44);
    #50;
    valid_rises = 0;
    release_pd(0.4, mark, phase);
    #(19 * PERIOD);
    clock_running = 1'b0;
    #30;
    if (trim !== {7{CENTRE}})
      report("clk_ok_drop", 0, $sformatf("codes%s not restarted while clk_ok was low", code_list()));
    clock_running = 1'b1;
    mark = $realtime;
    #(40 * PERIOD);
    check_calibration("clk_ok_drop", mark, 20 * PERIOD, 33 * PERIOD, 1);

    // range ends
    pd = 1'b1;
    set_offsets(-60, 60, -49.7, 49.7, 0, 1.5, -1.7);
    #50;
    valid_rises = 0;
    release_pd(3.3, mark, phase);
    #(40 * PERIOD);
    check_calibration("range_ends", mark, 30 * PERIOD, 33 * PERIOD + phase, 1);

    // codes held in normal mode
    #500;
    report("hold_after_valid", code_moves == 0 && valid === 1'b1,
           $sformatf("codes moved %0d times with valid high, valid %b", code_moves, valid));

    report("no_unknown_outputs", unknowns == 0,
           $sformatf("%0d unknown output values after por", unknowns));

    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
