// ---------------------------------------------------------------------------
// soar_cal.sv    comparator offset calibration state machine
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module soar_cal #(parameter int COUNT_BITS = 16) (
  input  logic        clk_cal,
  input  logic        pd,
  input  logic        por,
  input  logic        clk_ok,
  input  logic [6:0]  dec,
  output logic        cal,
  output logic [34:0] trim,
  output logic        valid
);

  localparam logic [4:0] CENTRE    = 5'b10000;
  localparam logic [4:0] FIRST_BIT = 5'b10000;

  localparam logic [2:0] SETTLE = 3'd0,
                         WAIT   = 3'd1,
                         SEARCH = 3'd2,
                         FINISH = 3'd3,
                         READY  = 3'd4;

  // ---------------------------------------------------------------------------
  // Power-up count
  // ---------------------------------------------------------------------------
  // The count sits ahead of the pd gate and is cleared by por alone. Its clock
  // is held high by its own done flag, so it stops without a glitch.
  logic                  powerup_done;
  logic [COUNT_BITS-1:0] powerup_count;
  logic                  powerup_clock;

  assign powerup_clock = clk_cal | powerup_done;

  always_ff @(posedge powerup_clock or posedge por)
    if (por) {powerup_done, powerup_count} <= '0;
    else     {powerup_done, powerup_count} <= {1'b0, powerup_count} + 1'b1;

  // ---------------------------------------------------------------------------
  // Clock gate and reset
  // ---------------------------------------------------------------------------
  // One static gate on the raw pd. The gated clock is held high in power-down,
  // and its only spurious edge comes with the asynchronous reset.
  logic clock_gated;
  logic reset;

  assign clock_gated = clk_cal | pd;
  assign reset       = pd | por;

  // reset release synchroniser
  logic awake_stage;
  logic awake;

  always_ff @(posedge clock_gated or posedge reset)
    if (reset) {awake, awake_stage} <= 2'b00;
    else       {awake, awake_stage} <= {awake_stage, 1'b1};

  // ---------------------------------------------------------------------------
  // Input synchronisers
  // ---------------------------------------------------------------------------
  // powerup_done changes on a clk_cal edge but is cleared by por alone, so it
  // is synchronised like the asynchronous inputs. Its two cycles overlap the
  // settle count and cost no time.
  logic [6:0] dec_stage;
  logic [6:0] dec_sync;
  logic       clock_ok_stage;
  logic       clock_ok_sync;
  logic       powerup_stage;
  logic       powerup_sync;

  always_ff @(posedge clock_gated or negedge awake)
    if (!awake) begin
      {dec_sync, dec_stage}           <= '0;
      {clock_ok_sync, clock_ok_stage} <= 2'b00;
      {powerup_sync, powerup_stage}   <= 2'b00;
    end else begin
      {dec_sync, dec_stage}           <= {dec_stage, dec};
      {clock_ok_sync, clock_ok_stage} <= {clock_ok_stage, clk_ok};
      {powerup_sync, powerup_stage}   <= {powerup_stage, powerup_done};
    end

  // ---------------------------------------------------------------------------
  // Sequencer and SAR
  // ---------------------------------------------------------------------------
  logic [2:0] state;
  logic [2:0] timer;
  logic [4:0] bit_mask;
  logic       start;
  logic       decide;
  logic       last_bit;

  assign start    = clock_ok_sync & powerup_sync;
  assign decide   = state == SEARCH && clock_ok_sync && timer == 3'd3;
  assign last_bit = decide && bit_mask[0];

  always_ff @(posedge clock_gated or negedge awake)
    if (!awake) begin
      state    <= SETTLE;
      timer    <= '0;
      bit_mask <= FIRST_BIT;
      trim     <= {7{CENTRE}};
      valid    <= 1'b0;
    end else begin
      case (state)
        SETTLE:
          if (timer == 3'd7) begin
            state <= start ? SEARCH : WAIT;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        WAIT:
          if (start) state <= SEARCH;

        SEARCH:
          if (!clock_ok_sync) begin
            state    <= WAIT;
            timer    <= '0;
            bit_mask <= FIRST_BIT;
            trim     <= {7{CENTRE}};
          end else if (decide) begin
            for (int channel = 0; channel < 7; channel++)
              trim[5*channel +: 5] <= (trim[5*channel +: 5] & (dec_sync[channel] ? 5'b11111 : ~bit_mask))
                                      | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
            timer    <= '0;
            if (last_bit) state <= FINISH;
          end else begin
            timer <= timer + 1'b1;
          end

        FINISH:
          if (timer == 3'd1) begin
            state <= READY;
            valid <= 1'b1;
          end else begin
            timer <= timer + 1'b1;
          end

        default: ;
      endcase
    end

  // cal mode
  // Cleared by the raw reset and loaded from the first synchroniser stage, so
  // cal rises with awake and falls on the last SAR decision.
  always_ff @(posedge clock_gated or posedge reset)
    if (reset) cal <= 1'b0;
    else       cal <= awake_stage && !last_bit && state != FINISH && state != READY;

endmodule
