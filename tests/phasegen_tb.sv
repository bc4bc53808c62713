// Self-checking testbench of the phase generator on the kit's cell models.

`timescale 1ns / 1ps

module phasegen_tb;

  localparam real PERIOD = 1.0e9 / 140.0e3;
  localparam int  RELEASE_EDGES = 18;  // 2 synchroniser edges, then 16 periods
  localparam int  RANGE_EDGES = 2;
  localparam real LINE_FLUSH = 100.0;  // longer than the whole delay line

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range = 1'b1;

  logic park_l, park_l_b, gate_l, gate_l_b, drain_l, drain_l_b;
  logic park_r, park_r_b, gate_r, gate_r_b, drain_r, drain_r_b;
  logic settle, range_hi;

  phasegen dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REPORTING
  int errors = 0;

  task automatic fail(input string message);
    errors++;
    $display("ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  // OUTPUT MONITORS
  // Bit of each phase in phase and phase_b
  localparam int PARK_L = 0, GATE_L = 1, DRAIN_L = 2;
  localparam int PARK_R = 3, GATE_R = 4, DRAIN_R = 5;

  wire [5:0] phase = {drain_r, gate_r, park_r, drain_l, gate_l, park_l};
  wire [5:0] phase_b = {drain_r_b, gate_r_b, park_r_b, drain_l_b, gate_l_b, park_l_b};
  wire [13:0] outputs = {phase, phase_b, settle, range_hi};

  bit      watching = 0;
  int      toggles[6];
  realtime changed[6];

  for (genvar i = 0; i < 6; i++) begin : monitor
    always @(phase[i]) begin
      toggles[i]++;
      changed[i] = $realtime;
    end
  end

  // Checked at the end of each step, after the zero-delay cells have settled.
  always @(outputs) begin
    #0.001;
    if (watching) begin
      if ($isunknown(outputs))
        fail($sformatf("unknown output level %b", outputs));
      if (phase_b !== ~phase)
        fail($sformatf("complements %b do not match %b", phase_b, phase));
      if (park_l && (gate_l || drain_l))
        fail("path L parked while connected");
      if (park_r && (gate_r || drain_r))
        fail("path R parked while connected");
      if (drain_l && !gate_l)
        fail("path L drains connected without its sources");
      if (drain_r && !gate_r)
        fail("path R drains connected without its sources");
      if (!(gate_l && drain_l) && !(gate_r && drain_r))
        fail("neither path connected");
    end
  end

  // CHECKS
  task automatic expect_path_l(input string when);
    if ({park_l, gate_l, drain_l, park_r, gate_r, drain_r} !== 6'b011100)
      fail($sformatf("path L not held %s", when));
  endtask

  // Checks the six steps of the edge that starts PERIOD/2 after the last
  // edge of clk: the incoming path unparks, gates and connects its drains,
  // then the outgoing path disconnects its drains, ungates and parks.
  task automatic check_edge();
    int      previous[6];
    int      order[6];
    realtime edge_time;
    bit      rising;

    @(clk);
    rising = !clk;
    #(PERIOD / 2 - 10.0);
    foreach (toggles[i]) previous[i] = toggles[i];
    #10.0;
    edge_time = $realtime;
    #LINE_FLUSH;

    if (rising)
      order = '{PARK_R, GATE_R, DRAIN_R, DRAIN_L, GATE_L, PARK_L};
    else
      order = '{PARK_L, GATE_L, DRAIN_L, DRAIN_R, GATE_R, PARK_R};

    for (int i = 0; i < 6; i++)
      if (toggles[order[i]] - previous[order[i]] != 1)
        fail($sformatf("output %0d toggled %0d times at the %s edge", order[i],
                       toggles[order[i]] - previous[order[i]], rising ? "rising" : "falling"));
    if (changed[order[0]] < edge_time - 0.01)
      fail("first step ahead of the clock edge");
    for (int i = 1; i < 6; i++)
      if (changed[order[i]] <= changed[order[i-1]])
        fail($sformatf("step %0d at %0.3f ns not after step %0d at %0.3f ns (%s edge)", i,
                       changed[order[i]], i - 1, changed[order[i-1]], rising ? "rising" : "falling"));
  endtask

  // Waits for the given number of rising edges and checks that settle falls
  // after the last one and not before.
  task automatic expect_settle(input int edges, input string cause);
    for (int n = 1; n <= edges; n++) begin
      @(posedge clk);
      #LINE_FLUSH;
      if (n < edges && settle !== 1'b1)
        fail($sformatf("settle low %0d edges after %s", n, cause));
    end
    if (settle !== 1'b0)
      fail($sformatf("settle still high %0d edges after %s", edges, cause));
  endtask

  task automatic change_range(input logic level);
    @(posedge clk);
    #(PERIOD / 3);
    range = level;
    for (int n = 1; n <= RANGE_EDGES; n++) begin
      @(posedge clk);
      #LINE_FLUSH;
      if (n < RANGE_EDGES && (range_hi !== ~level || settle !== 1'b0))
        fail($sformatf("range_hi or settle moved %0d edge after range changed", n));
    end
    if (range_hi !== level)
      fail("range_hi did not follow range");
    if (settle !== 1'b1)
      fail("settle not asserted with the new range");
    expect_settle(RELEASE_EDGES - RANGE_EDGES, "the range change");
    if (range_hi !== level)
      fail("range_hi lost during settle");
  endtask

  task automatic expect_gated(input int periods);
    int pulses = 0;
    fork
      begin : count
        forever begin
          @(posedge dut.count_clk);
          pulses++;
        end
      end
      #(periods * PERIOD);
    join_any
    disable count;
    if (pulses != 0)
      fail($sformatf("settle counter clocked %0d times after it finished", pulses));
  endtask

  // SEQUENCE
  initial begin
    // Registers start unknown, so reset is asserted with an edge.
    #10.0;
    rst_n = 1'b0;
    #LINE_FLUSH;
    watching = 1;
    if ($isunknown(outputs))
      fail("unknown outputs in reset");
    expect_path_l("in reset");
    if (settle !== 1'b1 || range_hi !== 1'b0)
      fail("settle or range_hi wrong in reset");

    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    expect_path_l("in reset with the clock running");

    // Release in the middle of the high phase.
    rst_n = 1'b1;
    expect_settle(RELEASE_EDGES, "reset");
    if (range_hi !== 1'b1)
      fail("range_hi not high after reset");

    repeat (4) check_edge();
    expect_gated(8);

    change_range(1'b0);
    repeat (2) check_edge();
    change_range(1'b1);
    expect_gated(4);

    // Reset again while path R is active.
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #LINE_FLUSH;
    expect_path_l("after reset was asserted");
    if (settle !== 1'b1 || range_hi !== 1'b0)
      fail("settle or range_hi not reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    expect_path_l("in the second reset");

    range = 1'b0;
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    expect_settle(RELEASE_EDGES, "the second reset");
    if (range_hi !== 1'b0)
      fail("range_hi not low after the second reset");
    repeat (2) check_edge();

    if (errors == 0)
      $display("PASS phasegen_tb");
    else
      $display("FAIL phasegen_tb: %0d errors", errors);
    $finish;
  end

  initial begin
    #(400 * PERIOD);
    fail("timeout");
    $finish;
  end

endmodule
