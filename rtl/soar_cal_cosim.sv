// ---------------------------------------------------------------------------
// soar_cal_cosim.sv    calibration logic with one bus each way
// ---------------------------------------------------------------------------
// Input events are seen on the timescale unit, hence 1 ps. The Icarus shim of
// d_cosim holds each port in one 32-bit word and hangs on a wider one, so the
// outputs are split in two ports. Their nodes follow in declaration order,
// each port most significant first.
`timescale 1ps/1ps

module soar_cal_cosim #(parameter int COUNT_BITS = 16) (
  input  logic [10:0] in_bus,
  output logic [4:0]  out_high,
  output logic [31:0] out_low
);

  // in_bus             = {dec[6:0], clk_ok, por, pd, clk_cal}
  // {out_high, out_low} = {valid, cal, trim[34:0]}
  soar_cal #(.COUNT_BITS(COUNT_BITS)) logic_core (
    .clk_cal (in_bus[0]),
    .pd      (in_bus[1]),
    .por     (in_bus[2]),
    .clk_ok  (in_bus[3]),
    .dec     (in_bus[10:4]),
    .cal     (out_high[3]),
    .trim    ({out_high[2:0], out_low}),
    .valid   (out_high[4])
  );

endmodule
