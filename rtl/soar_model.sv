// ---------------------------------------------------------------------------
// soar_model.sv    real-number model of the SOAR macro
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module soar_model #(
  parameter int    COUNT_BITS = 16,
  parameter string PARAMS     = "",
  parameter int    SEED       = 1,
  parameter bit    NOISE_ON   = 1'b1
) (
  input  real        vin,
  input  logic       clk,
  input  logic       clk_cal,
  input  logic       pd,
  output logic [6:0] dp,
  output logic [6:0] dn,
  output logic       valid
);

  localparam real PI          = 3.14159265358979;
  localparam real OMEGA_1GHZ  = 2.0 * PI * 1.0e-3;
  localparam real CLK_HOLD_PS = 5000.0;
  localparam real POR_PS      = 1000.0;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Typical values. Thresholds, half step and taps are in mV at the pins, for
  // channels 1 to 7 in that order.
  real thr0_mv  [7] = '{-199.6, -149.6,  -99.6, -49.6,   0.4,  50.4, 100.4};
  real thr15_mv [7] = '{-151.6, -101.6,  -51.6,  -1.6,  48.4,  98.4, 148.4};
  real thr16_mv [7] = '{-148.4,  -98.4,  -48.4,   1.6,  51.6, 101.6, 151.6};
  real thr31_mv [7] = '{-100.4,  -50.4,   -0.4,  49.6,  99.6, 149.6, 199.6};
  real half_mv  [7] = '{   1.6,    1.6,    1.6,   1.6,   1.6,   1.6,   1.6};
  real tap_mv   [7] = '{-150.0, -100.0,  -50.0,   0.0,  50.0, 100.0, 150.0};
  real bw_ghz   [7] = '{   8.0,    8.0,    8.0,   8.0,   8.0,   8.0,   8.0};
  real gd_ps    [7] = '{  33.0,   33.0,   33.0,  33.0,  33.0,  33.0,  33.0};

  // The noise is the rms at the latch input from .noise, referred to the pins.
  // It is an estimate of the silicon's decision noise, not a measured figure.
  real noise_mv = 0.7;
  real regen_mv = 0.05;
  real latch_ps = 100.0;

  // The decision noise can be switched at run time (noise_on = 0), as the
  // model bench does for its SAR and static search.
  bit  noise_on = NOISE_ON;
  bit  loaded   = 1'b0;

  real tau_ps   [7];
  real delay_ps [7];

  function automatic bit is_number(input string text);
    int  position = 0;
    int  digits   = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // filter constant and pure delay from bandwidth and group delay at 1 GHz
  task automatic derive();
    for (int k = 0; k < 7; k++) begin
      if (!(bw_ghz[k] > 0.0))
        $fatal(1, "soar_model: bw_ghz_%0d is %g, must be above zero", k + 1, bw_ghz[k]);
      tau_ps[k]   = 1000.0 / (2.0 * PI * bw_ghz[k]);
      delay_ps[k] = gd_ps[k] - tau_ps[k] / (1.0 + (OMEGA_1GHZ * tau_ps[k]) ** 2);
      if (delay_ps[k] < 0.0)
        $fatal(1, "soar_model: gd_ps_%0d of %g ps is below the one-pole delay at %g GHz",
               k + 1, gd_ps[k], bw_ghz[k]);
    end
    if (noise_mv < 0.0 || regen_mv < 0.0 || latch_ps < 0.0)
      $fatal(1, "soar_model: noise_mv, regen_mv and latch_ps must not be negative");
    loaded = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // One name and value a line, # starts a comment. Every channel value must be
  // given, the global values may be left at their typical values.
  task automatic load_parameters(input string path);
    localparam int FIELDS = 8;
    string fields [FIELDS] = '{"thr0_mv", "thr15_mv", "thr16_mv", "thr31_mv",
                               "half_mv", "tap_mv", "bw_ghz", "gd_ps"};
    bit    seen [FIELDS][7];
    bit    global_seen [3];
    int    file;
    int    line_number = 0;
    int    count;
    int    field;
    int    channel;
    int    cut;
    string line;
    string name;
    string text;
    string extra;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "soar_model: cannot open parameter file %s", path);
    for (int f = 0; f < FIELDS; f++)
      for (int k = 0; k < 7; k++) seen[f][k] = 1'b0;
    for (int g = 0; g < 3; g++) global_seen[g] = 1'b0;

    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0) break;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2)
        $fatal(1, "soar_model: %s line %0d is not one name and one value", path, line_number);
      if (!is_number(text))
        $fatal(1, "soar_model: %s line %0d: %s is not a number", path, line_number, text);
      value = text.atoreal();

      // global values
      if (name == "noise_mv" || name == "regen_mv" || name == "latch_ps") begin
        field = name == "noise_mv" ? 0 : name == "regen_mv" ? 1 : 2;
        if (global_seen[field])
          $fatal(1, "soar_model: %s line %0d: %s given twice", path, line_number, name);
        global_seen[field] = 1'b1;
        case (field)
          0: noise_mv = value;
          1: regen_mv = value;
          2: latch_ps = value;
        endcase
        continue;
      end

      // channel values, name_K with K from 1 to 7
      cut = -1;
      for (int i = 0; i < name.len(); i++)
        if (name[i] == "_") cut = i;
      field = -1;
      channel = -1;
      if (cut > 0 && cut == name.len() - 2 && name[cut + 1] >= "1" && name[cut + 1] <= "7") begin
        channel = name[cut + 1] - "1";
        for (int f = 0; f < FIELDS; f++)
          if (name.substr(0, cut - 1) == fields[f]) field = f;
      end
      if (field < 0)
        $fatal(1, "soar_model: %s line %0d: unknown name %s", path, line_number, name);
      if (seen[field][channel])
        $fatal(1, "soar_model: %s line %0d: %s given twice", path, line_number, name);
      seen[field][channel] = 1'b1;
      case (field)
        0: thr0_mv[channel]  = value;
        1: thr15_mv[channel] = value;
        2: thr16_mv[channel] = value;
        3: thr31_mv[channel] = value;
        4: half_mv[channel]  = value;
        5: tap_mv[channel]   = value;
        6: bw_ghz[channel]   = value;
        7: gd_ps[channel]    = value;
      endcase
    end
    $fclose(file);

    for (int f = 0; f < FIELDS; f++)
      for (int k = 0; k < 7; k++)
        if (!seen[f][k]) $fatal(1, "soar_model: %s gives no %s_%0d", path, fields[f], k + 1);
    derive();
  endtask

  initial
    if (PARAMS != "") load_parameters(PARAMS);
    else              derive();

  // ---------------------------------------------------------------------------
  // Power-on reset and clock detector
  // ---------------------------------------------------------------------------
  // The model has no supplies, so por is a pulse at the start. It rises at
  // 1 ps rather than at time 0 so that soar_cal's asynchronous resets see an
  // edge whatever the order of the initial processes.
  logic por      = 1'b0;
  logic pd_logic;
  bit   pd_joined = 1'b0;

  initial begin
    #1 por = 1'b1;
    #1 pd_joined = 1'b1;
    #(POR_PS - 2.0) por = 1'b0;
  end

  // soar_cal takes pd only after por has risen. With pd high from time 0 its
  // reset, pd or por, would otherwise show no edge, and its flops would stay
  // unknown.
  assign pd_logic = pd_joined ? pd : 1'b0;

  // clk_ok rises once the clock has toggled for 5 ns and falls 5 ns after the
  // last toggle, like the AC-coupled amplitude detector. Delays here round to
  // whole ps while a bench of finer precision may place edges between them,
  // so the drop is taken within 1 ps to avoid waking at the same time forever.
  logic    clk_ok    = 1'b0;
  realtime last_edge = -1.0e12;
  realtime run_start;

  always @(clk) last_edge = $realtime;

  always begin : amplitude_detector
    clk_ok = 1'b0;
    @(clk);
    run_start = $realtime;
    last_edge = run_start;
    forever begin
      if (clk_ok) #(last_edge + CLK_HOLD_PS - $realtime);
      else        #(run_start + CLK_HOLD_PS - $realtime);
      if ($realtime - last_edge > CLK_HOLD_PS - 1.0) break;
      clk_ok = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Calibration logic
  // ---------------------------------------------------------------------------
  logic [6:0]  dec;
  logic        cal;
  logic [34:0] trim;

  soar_cal #(.COUNT_BITS(COUNT_BITS)) calibration (
    .clk_cal (clk_cal),
    .pd      (pd_logic),
    .por     (por),
    .clk_ok  (clk_ok),
    .dec     (dec),
    .cal     (cal),
    .trim    (trim),
    .valid   (valid)
  );

  // ---------------------------------------------------------------------------
  // Thresholds
  // ---------------------------------------------------------------------------
  // Piecewise linear through the measured codes, 0 to 15 and 16 to 31.
  function automatic real threshold_mv(input int k, input int code);
    if (code <= 15) return thr0_mv[k] + (thr15_mv[k] - thr0_mv[k]) * code / 15.0;
    else            return thr16_mv[k] + (thr31_mv[k] - thr16_mv[k]) * (code - 16) / 15.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Front end
  // ---------------------------------------------------------------------------
  // Each channel is a pure delay followed by a one pole. vin is taken as
  // piecewise constant, so the pole's state is advanced exactly over each
  // delayed input step up to the sampling edge. Input steps are only recorded
  // as they come and are applied at the edges, because per-step work in each
  // channel would dominate the run time in Icarus. Without a clock the record
  // is applied every HISTORY_SIZE / 2 steps, so that it never wraps over steps
  // still to be applied.
  localparam int HISTORY_SIZE = 8192;
  localparam int HISTORY_MASK = HISTORY_SIZE - 1;

  real history_ps [HISTORY_SIZE];
  real history_mv [HISTORY_SIZE];
  int  written;
  real regular_ps;
  int  regular_from;

  int  applied    [7];
  real filter_in  [7];
  real filter_out [7];
  real filter_ps  [7];
  real gain_ps    [7];
  real gain       [7];

  // Advance channel k to time_ps. The steps since regular_from all came at
  // the interval regular_ps, so they share one decay and need one statement
  // each, which is what keeps a 2 ps staircase fast.
  task advance(input int k, input real time_ps);
    real level;
    real last;
    real at;
    int  index;
    int  stop;

    level = filter_out[k];
    last  = filter_ps[k];
    index = applied[k];
    stop  = written;
    while (stop > index && history_ps[(stop - 1) & HISTORY_MASK] + delay_ps[k] > time_ps) stop--;

    // steps at irregular intervals, and the first after the last call
    while (index < stop && (index == applied[k] || index < regular_from)) begin
      at    = history_ps[index & HISTORY_MASK] + delay_ps[k];
      level = filter_in[k] + (level - filter_in[k]) * $exp(-(at - last) / tau_ps[k]);
      filter_in[k] = history_mv[index & HISTORY_MASK];
      last  = at;
      index++;
    end

    // steps at the regular interval
    if (index < stop) begin
      if (gain_ps[k] != regular_ps) begin
        gain_ps[k] = regular_ps;
        gain[k]    = $exp(-regular_ps / tau_ps[k]);
      end
      for (; index < stop; index++)
        level = history_mv[(index - 1) & HISTORY_MASK]
                + (level - history_mv[(index - 1) & HISTORY_MASK]) * gain[k];
      filter_in[k] = history_mv[(stop - 1) & HISTORY_MASK];
      last = history_ps[(stop - 1) & HISTORY_MASK] + delay_ps[k];
    end

    filter_out[k] = filter_in[k] + (level - filter_in[k]) * $exp(-(time_ps - last) / tau_ps[k]);
    filter_ps[k]  = time_ps;
    applied[k]    = stop;
  endtask

  initial begin
    wait (loaded);
    written      = 0;
    regular_ps   = -1.0;
    regular_from = 0;
    for (int k = 0; k < 7; k++) begin
      applied[k]    = 0;
      filter_in[k]  = 1000.0 * vin;
      filter_out[k] = 1000.0 * vin;
      filter_ps[k]  = $realtime;
      gain_ps[k]    = -1.0;
      gain[k]       = 0.0;
    end
  end

  always @(vin)
    if (loaded) begin
      if (written == 0 || $realtime - history_ps[(written - 1) & HISTORY_MASK] != regular_ps) begin
        regular_ps   = written == 0 ? -1.0 : $realtime - history_ps[(written - 1) & HISTORY_MASK];
        regular_from = written;
      end
      history_ps[written & HISTORY_MASK] = $realtime;
      history_mv[written & HISTORY_MASK] = 1000.0 * vin;
      written++;

      // keep the counts far from overflow, in whole turns of the record
      if (written % (HISTORY_SIZE / 2) == 0) begin
        for (int k = 0; k < 7; k++) advance(k, $realtime);
        if (written >= 2 ** 30) begin
          written      -= 2 ** 29;
          regular_from -= 2 ** 29;
          for (int k = 0; k < 7; k++) applied[k] -= 2 ** 29;
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Latches
  // ---------------------------------------------------------------------------
  // The master tracks while clk is high and decides as it falls. In cal mode
  // the channel sees its own taps on both inputs and the half step lowers its
  // threshold, so a 1 means that the threshold sits too low.
  int   seed = SEED;
  logic [6:0] decision = '0;
  logic [6:0] slave    = '0;

  function automatic real gaussian();
    real first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    real second = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  always @(negedge clk)
    if (loaded && !por && pd === 1'b0) begin
      for (int k = 0; k < 7; k++) begin
        logic [4:0] code;
        real        level;
        real        limit;
        real        margin;

        code = trim[5*k +: 5];
        if (^code === 1'bx || cal === 1'bx) begin
          decision[k] = 1'bx;
        end else begin
          if (cal) begin
            level = tap_mv[k];
            limit = threshold_mv(k, code) - half_mv[k];
          end else begin
            advance(k, $realtime);
            level = filter_out[k];
            limit = threshold_mv(k, code);
          end
          margin = level - limit;
          if (noise_on && noise_mv > 0.0) margin += noise_mv * gaussian();

          // The latch does not resolve this close to its threshold within the
          // half period, and the slave keeps its previous decision.
          if (margin >= regen_mv)       decision[k] = 1'b1;
          else if (margin <= -regen_mv) decision[k] = 1'b0;
        end
        slave[k] <= #(latch_ps) decision[k];
      end
    end

  always @(pd)
    if (pd !== 1'b0) begin
      decision = '0;
      slave    = '0;
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // The CML-to-CMOS converters and the line drivers are held low in power-down.
  assign dec = pd ? 7'b0 : slave;
  assign dp  = pd ? 7'b0 : slave;
  assign dn  = ~dp;

endmodule
