// Path phases, settle timer and range synchroniser of the preamplifier.

module phasegen (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  output logic park_l,
  output logic park_l_b,
  output logic gate_l,
  output logic gate_l_b,
  output logic drain_l,
  output logic drain_l_b,
  output logic park_r,
  output logic park_r_b,
  output logic gate_r,
  output logic gate_r_b,
  output logic drain_r,
  output logic drain_r_b,
  output logic settle,
  output logic range_hi
);

  localparam int TAPS = 5;
  localparam int CELLS_PER_TAP = 2;

  // RESET SYNCHRONISER
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {reset_n, reset_meta} <= 2'b00;
    else
      {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // RANGE SYNCHRONISER
  logic range_meta;
  logic range_sync;

  // Reset straight from the pin, so that the synchronised range is in place
  // when the counter leaves reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {range_sync, range_meta} <= 2'b00;
    else
      {range_sync, range_meta} <= {range_meta, range};

  // SETTLE COUNTER
  // Runs once after reset. A range change does not restart it, because the
  // unused feedback plates rest at the input nodes' level and switching them
  // stores no charge.
  logic [4:0] settle_count;  // bit 4 set once 16 periods have passed
  logic       count_enable;
  logic       count_clk;

  assign count_enable = ~settle_count[4];

  (* keep *)
  sg13g2_lgcp_1 count_clock_gate (
    .GCLK (count_clk),
    .CLK  (clk),
    .GATE (count_enable)
  );

  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n)
      settle_count <= 5'd0;
    else
      settle_count <= settle_count + 5'd1;

  // DELAY LINE
  logic [TAPS:0] tap;

  (* keep *)
  sg13g2_and2_1 tap_0 (
    .X (tap[0]),
    .A (clk),
    .B (reset_n)
  );

  for (genvar t = 1; t <= TAPS; t++) begin : line
    logic [CELLS_PER_TAP:0] node;

    assign node[0] = tap[t-1];

    for (genvar c = 0; c < CELLS_PER_TAP; c++) begin : stage
      (* keep *)
      sg13g2_dlygate4sd3_1 delay (
        .X (node[c+1]),
        .A (node[c])
      );
    end

    assign tap[t] = node[CELLS_PER_TAP];
  end

  // PHASE DECODE
  logic park_l_decoded, gate_l_decoded, drain_l_decoded;
  logic park_r_decoded, gate_r_decoded, drain_r_decoded;

  assign park_r_decoded    = ~(tap[0] | tap[5]);
  assign park_l_decoded    = tap[0] & tap[5];
  assign gate_r_decoded    = tap[1] | tap[4];
  assign gate_l_decoded    = ~(tap[1] & tap[4]);
  assign drain_r_decoded   = tap[2] | tap[3];
  assign drain_l_decoded   = ~(tap[2] & tap[3]);

  // OUTPUT DRIVERS
  // The inverter of each pair leads its buffer by one stage, tens of
  // picoseconds against taps of more than a nanosecond.
  (* keep *) sg13g2_buf_2 park_l_driver    (.X (park_l),    .A (park_l_decoded));
  (* keep *) sg13g2_inv_2 park_l_b_driver  (.Y (park_l_b),  .A (park_l_decoded));
  (* keep *) sg13g2_buf_2 gate_l_driver    (.X (gate_l),    .A (gate_l_decoded));
  (* keep *) sg13g2_inv_2 gate_l_b_driver  (.Y (gate_l_b),  .A (gate_l_decoded));
  (* keep *) sg13g2_buf_2 drain_l_driver   (.X (drain_l),   .A (drain_l_decoded));
  (* keep *) sg13g2_inv_2 drain_l_b_driver (.Y (drain_l_b), .A (drain_l_decoded));
  (* keep *) sg13g2_buf_2 park_r_driver    (.X (park_r),    .A (park_r_decoded));
  (* keep *) sg13g2_inv_2 park_r_b_driver  (.Y (park_r_b),  .A (park_r_decoded));
  (* keep *) sg13g2_buf_2 gate_r_driver    (.X (gate_r),    .A (gate_r_decoded));
  (* keep *) sg13g2_inv_2 gate_r_b_driver  (.Y (gate_r_b),  .A (gate_r_decoded));
  (* keep *) sg13g2_buf_2 drain_r_driver   (.X (drain_r),   .A (drain_r_decoded));
  (* keep *) sg13g2_inv_2 drain_r_b_driver (.Y (drain_r_b), .A (drain_r_decoded));

  (* keep *) sg13g2_inv_2 settle_driver    (.Y (settle),    .A (settle_count[4]));
  (* keep *) sg13g2_buf_2 range_hi_driver  (.X (range_hi),  .A (range_sync));

endmodule
