// Self-checking testbench of the phase generator inside the preamplifier model.

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 1.0e9 / 140.0e3;
  localparam real TAP = 0.8;           // two delay cells of 0.4 ns each in the Icarus cell models
  localparam real SLACK = 0.002;
  localparam int  SETTLE_PERIODS = 16;
  localparam real LINE_FLUSH = 20.0;   // well past the last tap
  localparam int  LEAST_HANDOVERS = 150;

  // PINS
  real  vdd = 1.2, vss = 0.0, vmic = 3.3;
  real  micp = 0.0, micn = 0.0;
  real  ibias = 1.0e-6;
  real  outp, outn;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range = 1'b1;
  logic trim2 = 1'b1, trim1 = 1'b0, trim0 = 1'b0;

  preamp dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REPORTING
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("check failed at %0.3f ns: %s", $realtime, message);
  endtask

  // PHASE OUTPUTS
  localparam int PARK_L = 0, GATE_L = 1, DRAIN_L = 2;
  localparam int PARK_R = 3, GATE_R = 4, DRAIN_R = 5;

  wire [5:0] phase = {dut.drain_r, dut.gate_r, dut.park_r, dut.drain_l, dut.gate_l, dut.park_l};
  wire [5:0] phase_b = {dut.drain_r_b, dut.gate_r_b, dut.park_r_b,
                        dut.drain_l_b, dut.gate_l_b, dut.park_l_b};
  wire [13:0] outputs = {phase, phase_b, dut.settle, dut.range_hi};

  wire connected_l = phase[GATE_L] && phase[DRAIN_L];
  wire connected_r = phase[GATE_R] && phase[DRAIN_R];

  localparam logic [5:0] PATH_L_ON = 6'b001110;  // R parked, L gated and draining
  localparam logic [5:0] PATH_R_ON = 6'b110001;

  // REFERENCE
  // Expected synchroniser and settle state, kept from the pins alone.
  bit      watching = 0;
  bit      reset_meta_expected = 0;
  bit      line_enabled = 0;                 // reset synchroniser released
  logic    range_meta_expected = 1'b0;
  logic    range_hi_expected = 1'b0;
  int      settle_edges = 0;                 // rising edges since reset was released
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;

  wire settle_expected = !line_enabled || settle_edges < SETTLE_PERIODS;

  always @(negedge rst_n) begin
    last_reset = $realtime;
    reset_meta_expected = 0;
    line_enabled = 0;
    range_meta_expected = 1'b0;
    range_hi_expected = 1'b0;
    settle_edges = 0;
  end

  always @(posedge clk) begin : reference
    last_rise = $realtime;
    if (rst_n) begin
      if (line_enabled && settle_edges < SETTLE_PERIODS)
        settle_edges++;
      line_enabled = reset_meta_expected;
      reset_meta_expected = 1;
      range_hi_expected = range_meta_expected;
      range_meta_expected = range;
    end

    #LINE_FLUSH;
    if (watching) begin
      if (dut.settle !== settle_expected)
        fail($sformatf("settle %b, expected %b (%0d edges into the count)",
                       dut.settle, settle_expected, settle_edges));
      if (dut.range_hi !== range_hi_expected)
        fail($sformatf("range_hi %b, expected %b", dut.range_hi, range_hi_expected));
      if (outp != outp || outn != outn)
        fail("outp or outn is NaN");
    end
  end

  // settle and range_hi leave their registers, so they move at a rising edge or when reset is
  // asserted, and never in between.
  always @(dut.settle or dut.range_hi) begin : register_outputs
    realtime moved;
    moved = $realtime;
    #0.001;
    if (watching && moved != last_rise && moved != last_reset)
      fail("settle or range_hi moved between clock edges");
  end

  // OUTPUT MONITORS
  int      toggles[6];
  int      settled[6];
  realtime changed[6];
  realtime last_event = -1.0;

  for (genvar i = 0; i < 6; i++) begin : monitor
    always @(phase[i]) begin
      toggles[i]++;
      changed[i] = $realtime;
    end
  end

  always @(phase) begin : window
    realtime moved;
    moved = $realtime;
    #0.001;
    if (watching && moved > last_event + 5 * TAP + SLACK)
      fail($sformatf("phase outputs moved %0.3f ns after the line edge", moved - last_event));
  end

  // A path is active while its sources sit on the tails and its drains on the cascodes, because
  // only then does it carry current to the outputs. Shared tails with one pair's drains open are
  // harmless, but two active paths are allowed only in the one-tap make-before-break handover,
  // from the incoming drains two taps after a line edge to the outgoing drains a tap later.
  always @(outputs) begin : invariants
    realtime moved;
    moved = $realtime;
    #0.001;
    if (watching) begin
      if ($isunknown(outputs))
        fail($sformatf("unknown output level %b", outputs));
      if (phase_b !== ~phase)
        fail($sformatf("complements %b do not match %b", phase_b, phase));
      if (phase[PARK_L] && (phase[GATE_L] || phase[DRAIN_L]))
        fail("path L parked while connected");
      if (phase[PARK_R] && (phase[GATE_R] || phase[DRAIN_R]))
        fail("path R parked while connected");
      if (phase[DRAIN_L] && !phase[GATE_L])
        fail("path L drains connected without its sources");
      if (phase[DRAIN_R] && !phase[GATE_R])
        fail("path R drains connected without its sources");
      if (!connected_l && !connected_r)
        fail("neither path connected");
      if (connected_l && connected_r
          && (moved < last_event + 2 * TAP - SLACK || moved > last_event + 3 * TAP - SLACK))
        fail($sformatf("both paths active %0.3f ns after the line edge", moved - last_event));
    end
  end

  // HANDOVER
  // The line input is the clock gated by the released reset, so a handover starts at every
  // clock edge once the synchroniser is released, and when reset is asserted with clk high.
  wire line_input = clk && line_enabled;
  int  handovers = 0;

  always @(line_input) begin : handover
    int order[6];
    bit rising;
    string direction;
    realtime start;

    rising = line_input;
    start = $realtime;
    last_event = start;
    if (rising) begin
      order = '{PARK_R, GATE_R, DRAIN_R, DRAIN_L, GATE_L, PARK_L};
      direction = "rising";
    end else begin
      order = '{PARK_L, GATE_L, DRAIN_L, DRAIN_R, GATE_R, PARK_R};
      direction = "falling";
    end

    #(3 * TAP + SLACK);
    if (watching && connected_l && connected_r)
      fail("both paths still active after the handover tap");
    #(2 * TAP + LINE_FLUSH);

    if (watching) begin
      handovers++;
      for (int i = 0; i < 6; i++) begin
        if (toggles[order[i]] - settled[order[i]] != 1)
          fail($sformatf("phase output %0d toggled %0d times in a %s handover", order[i],
                         toggles[order[i]] - settled[order[i]], direction));
        else if (changed[order[i]] < start + i * TAP - SLACK
                 || changed[order[i]] > start + i * TAP + SLACK)
          fail($sformatf("step %0d of a %s handover at %0.3f ns, expected %0.3f ns", i, direction,
                         changed[order[i]] - start, i * TAP));
      end
      if (phase !== (rising ? PATH_R_ON : PATH_L_ON))
        fail($sformatf("phases %b after a %s handover", phase, direction));
    end
    foreach (toggles[i]) settled[i] = toggles[i];
  end

  // CHECKS
  task automatic expect_path_l(input string when);
    if (phase !== PATH_L_ON)
      fail($sformatf("path L not held %s", when));
  endtask

  task automatic expect_gated(input int periods);
    int pulses = 0;
    fork
      begin : count
        forever begin
          @(posedge dut.phases.count_clk);
          pulses++;
        end
      end
      #(periods * PERIOD);
    join_any
    disable count;
    if (pulses != 0)
      fail($sformatf("settle counter clocked %0d times after it finished", pulses));
  endtask

  task automatic set_range(input logic level);
    @(posedge clk);
    #(PERIOD / 3);
    range = level;
  endtask

  // SEQUENCE
  initial begin
    // RESET TEST
    // Registers start unknown, so reset is asserted with an edge.
    #10.0;
    rst_n = 1'b0;
    #100.0;
    foreach (toggles[i]) settled[i] = toggles[i];
    watching = 1;
    if ($isunknown(outputs))
      fail($sformatf("unknown outputs in reset: %b", outputs));
    if (outp != outp || outn != outn)
      fail("outp or outn is NaN in reset");
    expect_path_l("in reset");
    if (dut.settle !== 1'b1 || dut.range_hi !== 1'b0)
      fail("settle or range_hi wrong in reset");

    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    expect_path_l("in reset with the clock running");

    // Release in the high phase, run through the count and past it.
    rst_n = 1'b1;
    repeat (24) @(posedge clk);
    expect_gated(8);

    // Range changes leave the finished count gated.
    fork
      expect_gated(40);
      begin
        set_range(1'b0);
        repeat (20) @(posedge clk);
        set_range(1'b1);
        repeat (6) @(posedge clk);
        set_range(1'b0);
      end
    join
    repeat (4) @(posedge clk);

    // Reset again while path R is active, then release with the clock low.
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #LINE_FLUSH;
    expect_path_l("after reset was asserted");
    range = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    expect_path_l("in the second reset");
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // A range change inside the running count.
    repeat (6) @(posedge clk);
    set_range(1'b0);
    repeat (16) @(posedge clk);
    expect_gated(4);
    #(PERIOD / 2);

    if (handovers < LEAST_HANDOVERS)
      fail($sformatf("only %0d handovers checked", handovers));
    $display("handovers = %0d", handovers);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(400 * PERIOD);
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
