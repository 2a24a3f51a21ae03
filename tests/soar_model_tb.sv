// ---------------------------------------------------------------------------
// soar_model_tb.sv    self-checking logic bench around the SOAR model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The power-up count is cut to 64 cycles here. soar_cal's own testbench runs
// the full 2^16 count.
module soar_model_tb #(parameter int COUNT_BITS = 6);

  localparam real        PERIOD     = 4.0;
  localparam real        SAMPLE     = 0.5;
  localparam real        POR_NS     = 1.0;
  localparam real        COUNT_NS   = PERIOD * (2 ** COUNT_BITS);
  localparam real        WAKE_NS    = 150.0;
  localparam real        SEARCH_NS  = 20 * PERIOD;
  localparam real        CLK_OK_NS  = 5.0;
  localparam real        AWAY_MV    = 5.0;
  localparam logic [4:0] CENTRE     = 5'b10000;

  // one model for each start-up, each with its own pd and sampling clock
  localparam int UNITS   = 5;
  localparam int MAIN    = 0;
  localparam int HIGH    = 1;
  localparam int DURING  = 2;
  localparam int LATE    = 3;
  localparam int MISSING = 4;

  // ---------------------------------------------------------------------------
  // Channels
  // ---------------------------------------------------------------------------
  // The bench's own description of the parameter file, from which it finds
  // the codes that the SAR must reach.
  real offset_mv [7] = '{-40.0, -26.5, -9.3,  4.1, 15.7, 27.9, 40.0};
  real step_mv   [7] = '{  3.0,   3.1, 3.25,  3.2, 3.35, 3.15,  3.3};
  real carry_mv  [7] = '{  0.4,  -0.3,  0.0,  0.6, -0.5,  0.2,  0.0};
  real half_mv   [7] = '{  1.5,  1.55,  1.6, 1.65,  1.7, 1.55,  1.6};

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real tap_mv(input int k);
    return (k - 3) * 50.0;
  endfunction

  function automatic real threshold_mv(input int k, input int code);
    return tap_mv(k) + offset_mv[k] + (code - 15.5) * step_mv[k] + (code >= 16 ? carry_mv[k] : 0.0);
  endfunction

  // largest code whose threshold, less the half step, is still below the tap
  function automatic int expected_code(input int k);
    expected_code = 0;
    for (int code = 0; code < 32; code++)
      if (threshold_mv(k, code) - half_mv[k] < tap_mv(k)) expected_code = code;
  endfunction

  // ---------------------------------------------------------------------------
  // Models
  // ---------------------------------------------------------------------------
  real              vin       = 0.0;
  logic             clk_cal   = 1'b0;
  logic [UNITS-1:0] clk       = '0;
  logic [UNITS-1:0] pd        = 5'b01110;
  logic [UNITS-1:0] clock_run = 5'b00111;
  wire  [6:0]       dp [UNITS];
  wire  [6:0]       dn [UNITS];
  wire  [UNITS-1:0] valid;
  wire  [UNITS-1:0] cal;
  wire  [UNITS-1:0] clk_ok;
  wire  [UNITS-1:0] por;
  wire  [34:0]      trim [UNITS];

  int      unknowns    [UNITS];
  int      valid_rises [UNITS];
  realtime valid_rise  [UNITS];
  realtime first_step  [UNITS];

  always #(PERIOD / 2) clk_cal = ~clk_cal;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    soar_model #(.COUNT_BITS(COUNT_BITS), .PARAMS("tests/cases/model_offsets.params"), .SEED(3 + unit), .NOISE_ON(1'b0)) model (
      .vin     (vin),
      .clk     (clk[unit]),
      .clk_cal (clk_cal),
      .pd      (pd[unit]),
      .dp      (dp[unit]),
      .dn      (dn[unit]),
      .valid   (valid[unit])
    );

    assign cal[unit]    = model.cal;
    assign clk_ok[unit] = model.clk_ok;
    assign por[unit]    = model.por;
    assign trim[unit]   = model.trim;

    always #(SAMPLE / 2) if (clock_run[unit]) clk[unit] = ~clk[unit];

    // monitors
    initial begin
      unknowns[unit]    = 0;
      valid_rises[unit] = 0;
      valid_rise[unit]  = -1.0;
      first_step[unit]  = -1.0;
    end

    // $isunknown misreads concatenations in Icarus 13, so the reduction XOR is used.
    always @(dp[unit], dn[unit], valid[unit])
      if ($realtime > POR_NS && ^{dp[unit], dn[unit], valid[unit]} === 1'bx) unknowns[unit]++;

    always @(posedge valid[unit]) begin
      valid_rises[unit]++;
      valid_rise[unit] = $realtime;
    end

    always @(trim[unit])
      if ($realtime > POR_NS && first_step[unit] < 0.0 && trim[unit] !== {7{CENTRE}})
        first_step[unit] = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  int      failures   = 0;
  realtime worst_wake = 0.0;

  task automatic report(input string name, input int unit, input bit ok, input string detail);
    if (unknowns[unit] != 0) begin
      ok     = 1'b0;
      detail = $sformatf("%s; %0d unknown output values after por", detail, unknowns[unit]);
    end
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  function automatic string code_errors(input int unit);
    string text = "";
    for (int k = 0; k < 7; k++)
      if (trim[unit][5*k +: 5] !== expected_code(k))
        text = {text, $sformatf(" channel %0d has %0d, expected %0d;", k + 1, trim[unit][5*k +: 5],
                                expected_code(k))};
    return text;
  endfunction

  function automatic string code_list(input int unit);
    string text = "";
    for (int k = 0; k < 7; k++)
      text = {text, $sformatf(" %0d", trim[unit][5*k +: 5])};
    return text;
  endfunction

  // release pd a given time after a clk_cal edge
  task automatic release_pd(input int unit, input real delay, output realtime mark);
    @(posedge clk_cal);
    #(delay);
    pd[unit] = 1'b0;
    mark     = $realtime;
  endtask

  // stop the sampling clock at the given level
  task automatic hold_clock(input int unit, input logic level);
    if (level) @(posedge clk[unit]);
    else       @(negedge clk[unit]);
    clock_run[unit] = 1'b0;
  endtask

  // valid risen the given number of times, within [earliest, latest] of mark,
  // with the codes of the bench's own search
  task automatic check_calibration(input string name, input int unit, input realtime mark,
                                   input real earliest, input real latest, input int rises);
    string errors = code_errors(unit);
    real   delay  = valid_rise[unit] - mark;
    if (valid_rises[unit] != rises)
      report(name, unit, 0, $sformatf("valid rose %0d times, expected %0d", valid_rises[unit], rises));
    else if (valid[unit] !== 1'b1 || cal[unit] !== 1'b0)
      report(name, unit, 0, $sformatf("valid %b, cal %b after the search", valid[unit], cal[unit]));
    else if (delay < earliest || delay > latest)
      report(name, unit, 0, $sformatf("valid %.1f ns after the start, window %.1f to %.1f ns",
                                      delay, earliest, latest));
    else if (errors != "")
      report(name, unit, 0, {"wrong codes:", errors});
    else
      report(name, unit, 1, $sformatf("valid %.1f ns after the start (window %.1f to %.1f ns), codes%s",
                                      delay, earliest, latest, code_list(unit)));
  endtask

  task automatic check_powered_down(input string name, input int unit);
    if (valid[unit] !== 1'b0 || cal[unit] !== 1'b0 || trim[unit] !== {7{CENTRE}}
        || dp[unit] !== 7'b0 || dn[unit] !== 7'h7f)
      report(name, unit, 0, $sformatf("in power-down valid %b, cal %b, dp %b, dn %b, codes%s",
                                      valid[unit], cal[unit], dp[unit], dn[unit], code_list(unit)));
  endtask

  // ---------------------------------------------------------------------------
  // Cases of the main unit
  // ---------------------------------------------------------------------------
  task automatic main_cases();
    realtime    mark;
    realtime    hold;
    real        latch_ns;
    real        level_mv;
    real        nearest_mv;
    real        trimmed_mv [7];
    int         ideal;
    int         code;
    int         checked;
    int         code_misses;
    int         bubbles;
    bit         ramp_done;
    bit [7:0]   codes_seen;
    string      errors;
    string      first_miss;

    // reset
    #0.5;
    report("reset", MAIN, por === 5'b11111 && valid === 5'b0 && cal === 5'b0,
           $sformatf("por %b, valid %b, cal %b while por is asserted", por, valid, cal));

    // power-up with pd low
    #(POR_NS + COUNT_NS + 50 * PERIOD - 0.5);
    check_calibration("powerup_pd_low", MAIN, POR_NS, COUNT_NS, COUNT_NS + 34 * PERIOD, 1);

    // the count itself
    report("powerup_count", MAIN,
           first_step[MAIN] >= POR_NS + COUNT_NS && valid_rise[MAIN] >= POR_NS + COUNT_NS,
           $sformatf("first SAR step at %.1f ns, valid at %.1f ns, count ends at %.1f ns",
                     first_step[MAIN], valid_rise[MAIN], POR_NS + COUNT_NS));

    // codes against the bench's own search
    errors = "";
    for (int k = 0; k < 7; k++) begin
      code = trim[MAIN][5*k +: 5];
      if (code !== expected_code(k))
        errors = {errors, $sformatf(" channel %0d has %0d, expected %0d;", k + 1, code, expected_code(k))};
      else if (magnitude(threshold_mv(k, code) - tap_mv(k)) > step_mv[k] + magnitude(carry_mv[k]))
        errors = {errors, $sformatf(" channel %0d ends %.2f mV from its tap;", k + 1,
                                    threshold_mv(k, code) - tap_mv(k))};
    end
    if (errors == "") report("calibration_offsets", MAIN, 1, {"codes", code_list(MAIN)});
    else              report("calibration_offsets", MAIN, 0, {"wrong codes:", errors});

    // slow ramp, with the decision noise on
    units[MAIN].model.noise_on = 1'b1;
    latch_ns = units[MAIN].model.latch_ps / 1000.0;
    for (int k = 0; k < 7; k++) trimmed_mv[k] = threshold_mv(k, trim[MAIN][5*k +: 5]);
    checked     = 0;
    code_misses = 0;
    bubbles     = 0;
    codes_seen  = '0;
    ramp_done   = 1'b0;
    first_miss  = "";
    vin         = -0.23;
    #10;
    fork
      begin
        for (int step = 0; step <= 9200; step++) begin
          vin = (-230.0 + 0.05 * step) / 1000.0;
          #0.25;
        end
        ramp_done = 1'b1;
      end
      while (!ramp_done) begin
        @(negedge clk[MAIN]);
        level_mv = 1000.0 * vin;
        #(latch_ns + 0.05);
        code = 0;
        for (int k = 0; k < 7; k++) code += dp[MAIN][k];
        if (dp[MAIN] !== (7'h7f >> (7 - code))) bubbles++;
        ideal      = 0;
        nearest_mv = 1.0e9;
        for (int k = 0; k < 7; k++) begin
          if (level_mv > trimmed_mv[k]) ideal++;
          if (magnitude(level_mv - trimmed_mv[k]) < nearest_mv) nearest_mv = magnitude(level_mv - trimmed_mv[k]);
        end
        codes_seen[code] = 1'b1;
        if (nearest_mv > AWAY_MV) begin
          checked++;
          if (code != ideal && code_misses++ == 0)
            first_miss = $sformatf(", the first at %.2f mV with code %0d for %0d", level_mv, code, ideal);
        end
      end
    join
    units[MAIN].model.noise_on = 1'b0;
    report("ramp", MAIN, code_misses == 0 && bubbles == 0 && codes_seen == 8'hff && checked > 3000,
           $sformatf("%0d samples further than %.0f mV from a threshold, %0d code errors%s, %0d bubbles, codes seen %b",
                     checked, AWAY_MV, code_misses, first_miss, bubbles, codes_seen));
    vin = 0.0;

    // pd asserted during calibration
    pd[MAIN] = 1'b1;
    #1;
    check_powered_down("pd_during_calibration", MAIN);
    #50;
    valid_rises[MAIN] = 0;
    release_pd(MAIN, 0.9, mark);
    #(15 * PERIOD);
    if (cal[MAIN] !== 1'b1 || trim[MAIN] === {7{CENTRE}})
      report("pd_during_calibration", MAIN, 0,
             $sformatf("cal %b, codes%s: not in the search 15 cycles after release", cal[MAIN], code_list(MAIN)));
    pd[MAIN] = 1'b1;
    #1;
    check_powered_down("pd_during_calibration", MAIN);
    #50;
    release_pd(MAIN, 2.3, mark);
    #(WAKE_NS + 10 * PERIOD);
    check_calibration("pd_during_calibration", MAIN, mark, 30 * PERIOD, WAKE_NS, 1);
    if (valid_rise[MAIN] - mark > worst_wake) worst_wake = valid_rise[MAIN] - mark;

    // sampling clock held high, then low, during the search
    for (int level = 1; level >= 0; level--) begin
      string name = level ? "clock_held_high" : "clock_held_low";
      pd[MAIN] = 1'b1;
      #50;
      valid_rises[MAIN] = 0;
      release_pd(MAIN, 1.7, mark);
      #(14 * PERIOD);
      hold_clock(MAIN, level);
      hold = $realtime;
      #10;
      if (clk_ok[MAIN] !== 1'b0)
        report(name, MAIN, 0, "clk_ok still high 10 ns after the clock stopped");
      #20;
      if (trim[MAIN] !== {7{CENTRE}} || valid[MAIN] !== 1'b0)
        report(name, MAIN, 0, $sformatf("valid %b, codes%s 30 ns after the clock stopped: no restart",
                                        valid[MAIN], code_list(MAIN)));
      clock_run[MAIN] = 1'b1;
      mark = $realtime;
      #(WAKE_NS + 10 * PERIOD);
      check_calibration(name, MAIN, mark, CLK_OK_NS + SEARCH_NS, CLK_OK_NS + 34 * PERIOD, 1);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases of the other units
  // ---------------------------------------------------------------------------
  // pd held high over the count, then released
  task automatic high_cases();
    realtime mark;
    #(POR_NS + COUNT_NS + 20 * PERIOD);
    check_powered_down("powerup_pd_high", HIGH);
    release_pd(HIGH, 0.3, mark);
    #(WAKE_NS + 10 * PERIOD);
    check_calibration("powerup_pd_high", HIGH, mark, 30 * PERIOD, WAKE_NS, 1);
    if (valid_rise[HIGH] - mark > worst_wake) worst_wake = valid_rise[HIGH] - mark;
  endtask

  // pd released halfway through the count
  task automatic during_cases();
    realtime mark;
    #(POR_NS + COUNT_NS / 2);
    release_pd(DURING, 1.1, mark);
    #(COUNT_NS / 2 + 50 * PERIOD);
    check_calibration("pd_release_during_count", DURING, POR_NS, COUNT_NS, COUNT_NS + 34 * PERIOD, 1);
    if (first_step[DURING] < POR_NS + COUNT_NS)
      report("pd_release_during_count", DURING, 0,
             $sformatf("first SAR step at %.1f ns, before the count ends at %.1f ns",
                       first_step[DURING], POR_NS + COUNT_NS));
  endtask

  // sampling clock started 300 ns after pd release
  task automatic late_cases();
    realtime mark;
    int      rises;
    #(POR_NS + COUNT_NS + 5 * PERIOD);
    release_pd(LATE, 2.6, mark);
    #300;
    rises = valid_rises[LATE];
    clock_run[LATE] = 1'b1;
    mark = $realtime;
    #(WAKE_NS + 10 * PERIOD);
    if (rises != 0)
      report("late_clock", LATE, 0, "valid rose before the sampling clock started");
    else
      check_calibration("late_clock", LATE, mark, CLK_OK_NS + SEARCH_NS, CLK_OK_NS + 34 * PERIOD, 1);
  endtask

  // no sampling clock at all
  task automatic missing_cases();
    #(POR_NS + COUNT_NS + 2000);
    report("missing_clock", MISSING, valid_rises[MISSING] == 0 && valid[MISSING] === 1'b0 && clk_ok[MISSING] === 1'b0,
           $sformatf("valid rose %0d times, clk_ok %b, %.0f ns after the count without a clock",
                     valid_rises[MISSING], clk_ok[MISSING], 2000.0));
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    fork
      main_cases();
      high_cases();
      during_cases();
      late_cases();
      missing_cases();
    join
    report("wake_within_150ns", HIGH, worst_wake > 0.0 && worst_wake <= WAKE_NS,
           $sformatf("worst pd release to valid %.1f ns", worst_wake));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
