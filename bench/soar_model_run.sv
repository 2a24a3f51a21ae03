// ---------------------------------------------------------------------------
// soar_model_run.sv    Icarus run of the SOAR model for its bench
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module soar_model_run;

  // The power-up count is cut to 16 cycles here. The full count is run by
  // soar_cal's own testbench.
  localparam int  COUNT_BITS   = 4;
  localparam real CAL_HALF_PS  = 2000.0;
  localparam real RELEASE_PS   = 100700.0;
  localparam real VALID_WAIT   = 2.0e6;
  localparam int  SETTLE_EDGES = 4;
  localparam real SEARCH_MV    = 500.0;
  localparam real RESOLUTION   = 0.001;
  localparam real SINE_STEP_PS = 2.0;
  localparam int  SKIP_SAMPLES = 16;
  localparam real PI           = 3.14159265358979;

  real        vin     = 0.0;
  logic       clk     = 1'b0;
  logic       clk_cal = 1'b0;
  logic       pd      = 1'b1;
  logic [6:0] dp;
  logic [6:0] dn;
  logic       valid;

  soar_model #(.COUNT_BITS(COUNT_BITS), .SEED(7)) model (.*);

  // ---------------------------------------------------------------------------
  // Run options
  // ---------------------------------------------------------------------------
  string params_path = "";
  string out_path;
  real   rate_gsps;
  real   amplitude_mv;
  int    samples;
  int    cycles;
  int    sine_noise = 1;
  real   period_ps;

  initial begin
    if (!$value$plusargs("rate_gsps=%f", rate_gsps) || !(rate_gsps > 0.0))
      $fatal(1, "soar_model_run: +rate_gsps=R is missing or not above zero");
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "soar_model_run: +samples=N is missing or below one");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "soar_model_run: +cycles=M is missing or below one");
    if (!$value$plusargs("amplitude_mv=%f", amplitude_mv))
      $fatal(1, "soar_model_run: +amplitude_mv=A is missing");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "soar_model_run: +out=FILE is missing");
    void'($value$plusargs("noise=%d", sine_noise));
    period_ps = 1000.0 / rate_gsps;

    // without +params the model keeps its typical values
    if ($value$plusargs("params=%s", params_path)) model.load_parameters(params_path);
  end

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  // Sampling edges are placed from their index at fs precision, so that a
  // period of a fraction of a ps neither drifts nor jitters. Falling edges
  // fall at whole periods.
  always #(CAL_HALF_PS) clk_cal = ~clk_cal;

  initial begin
    #1;
    for (longint edge_index = 1; ; edge_index++) begin
      #(edge_index * period_ps / 2.0 - $realtime);
      clk = ~clk;
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  function automatic int ones(input logic [6:0] bits);
    ones = 0;
    for (int k = 0; k < 7; k++) ones += bits[k];
  endfunction

  // DC level held over a few sampling edges, outputs read after the slave
  task automatic probe(input real level_mv, output logic [6:0] bits);
    vin = level_mv / 1000.0;
    repeat (SETTLE_EDGES) @(negedge clk);
    #(model.latch_ps + 50.0);
    bits = dp;
    if (^bits === 1'bx) $fatal(1, "soar_model_run: unknown output %b at %.1f mV", bits, level_mv);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  realtime    release_time;
  logic [6:0] bits;
  real        low_mv;
  real        high_mv;
  real        middle_mv;
  real        sine_start;
  int         file;

  initial begin
    #(VALID_WAIT);
    if (valid !== 1'b1) $fatal(1, "soar_model_run: valid did not rise within %.0f ns", VALID_WAIT / 1000.0);
  end

  real regen_mv;

  initial begin
    // The SAR and the static search compare without noise and with the
    // regeneration window closed, as the transistor search does at DC. The
    // window would hold the last decision on either side of a threshold and
    // move a SAR bit or the flip by up to regen_mv.
    #2;
    model.noise_on = 1'b0;
    regen_mv       = model.regen_mv;
    model.regen_mv = 0.0;

    // power-up and calibration
    #(RELEASE_PS - 2.0);
    pd = 1'b0;
    release_time = $realtime;
    wait (valid === 1'b1);
    for (int k = 0; k < 7; k++)
      $display("code_%0d = %0d", k + 1, model.trim[5*k +: 5]);
    $display("wake_ns = %.3f", ($realtime - release_time) / 1000.0);

    // static search with the codes held
    begin
      for (int k = 0; k < 7; k++) begin
        low_mv  = -SEARCH_MV;
        high_mv = SEARCH_MV;
        probe(low_mv, bits);
        if (bits[k] !== 1'b0) $fatal(1, "soar_model_run: channel %0d is high at %.0f mV", k + 1, low_mv);
        probe(high_mv, bits);
        if (bits[k] !== 1'b1) $fatal(1, "soar_model_run: channel %0d is low at %.0f mV", k + 1, high_mv);
        while (high_mv - low_mv > RESOLUTION) begin
          middle_mv = (low_mv + high_mv) / 2.0;
          probe(middle_mv, bits);
          if (bits[k]) high_mv = middle_mv;
          else         low_mv  = middle_mv;
        end
        $display("transition_mv_%0d = %.4f", k + 1, (low_mv + high_mv) / 2.0);
      end
    end
    model.regen_mv = regen_mv;

    // coherent sine
    model.noise_on = sine_noise != 0;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "soar_model_run: cannot write %s", out_path);
    @(negedge clk);
    sine_start = $realtime;
    fork
      // Each step holds the sine's value at its middle, so the steps add no delay.
      for (longint step = 0; ; step++) begin
        vin = amplitude_mv / 1000.0
              * $sin(2.0 * PI * cycles / samples * rate_gsps * 1.0e-3 * (step + 0.5) * SINE_STEP_PS);
        #(sine_start + (step + 1) * SINE_STEP_PS - $realtime);
      end
    join_none
    repeat (SKIP_SAMPLES) @(negedge clk);
    for (int sample = 0; sample < samples; sample++) begin
      @(negedge clk);
      #(model.latch_ps + 50.0);
      if (^dp === 1'bx) $fatal(1, "soar_model_run: unknown output %b in sample %0d", dp, sample);
      $fdisplay(file, "%0d", ones(dp));
    end
    $fclose(file);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
