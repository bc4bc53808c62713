// Stimulus and recorder around the preamplifier model for its characterisation and sweeps.

`timescale 1ns / 1ps

module preamp_tb;

  localparam real PERIOD = 1.0e9 / 140.0e3;
  localparam real PI = 3.141592653589793;
  localparam real SOURCE_STEP = 100.0;     // ns

  // PINS
  real  vdd, vss = 0.0, vmic, ibias;
  real  micp = 0.0, micn = 0.0;
  real  outp, outn;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range;
  logic trim2, trim1, trim0;

  preamp dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // SETTINGS
  // Times are in seconds, as in the analysis scripts.
  real    amplitude, frequency, tone_at, switch_at, stop_at, record_from, sample_ns;
  integer code, wave;
  string  wave_name;

  function automatic real setting(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  initial begin
    vdd = setting("vdd", 1.2);
    vmic = setting("vmic", 3.3);
    ibias = setting("ibias", 1.0e-6);
    range = setting("range", 1.0) != 0.0;
    code = $rtoi(setting("code", 4.0));
    {trim2, trim1, trim0} = code[2:0];
    amplitude = setting("amplitude", 0.0);
    frequency = setting("frequency", 1.0e3);
    tone_at = setting("tone_at", 0.0);
    switch_at = setting("switch_at", -1.0);
    stop_at = setting("stop", 1.0e-3);
    record_from = setting("record_from", 0.0);
    sample_ns = setting("sample_ns", 0.0);
    if (!$value$plusargs("wave=%s", wave_name)) begin
      $display("preamp_tb: no +wave=FILE");
      $finish;
    end
    wave = $fopen(wave_name, "w");
    if (wave == 0) begin
      $display("preamp_tb: cannot open %s", wave_name);
      $finish;
    end
    $fdisplay(wave, "time vdiff");
  end

  // SEQUENCE
  // Registers start unknown, so reset is asserted with an edge.
  initial begin
    #10.0;
    rst_n = 1'b0;
    #1000.0;
    rst_n = 1'b1;
  end

  initial begin
    #1.0;
    if (switch_at >= 0.0) begin
      #(switch_at * 1.0e9 - 1.0);
      range = ~range;
      $display("range %b at %.9e", range, $realtime * 1.0e-9);
    end
  end

  initial begin
    #1.0;
    #(stop_at * 1.0e9 - 1.0);
    $fclose(wave);
    $display("done at %.9e", $realtime * 1.0e-9);
    $finish;
  end

  // SOURCE
  always #(SOURCE_STEP) begin
    real now;
    now = $realtime * 1.0e-9;
    micp = now >= tone_at ? amplitude * $sin(2.0 * PI * frequency * (now - tone_at)) : 0.0;
  end

  // RECORD
  // Either a sample every sample_ns, or every change of the output with the level before and
  // after it at the same time, so that steps stay steps.
  real vdiff, vdiff_last = 0.0;

  always @(outp, outn) begin
    vdiff = outp - outn;
    if (sample_ns == 0.0 && $realtime * 1.0e-9 >= record_from) begin
      $fdisplay(wave, "%.12e %.12e", $realtime * 1.0e-9, vdiff_last);
      $fdisplay(wave, "%.12e %.12e", $realtime * 1.0e-9, vdiff);
    end
    vdiff_last = vdiff;
  end

  // Samples fall half a nanosecond after the model's own steps, to stay clear of their updates.
  initial begin
    #1.0;
    if (sample_ns > 0.0) begin
      #((record_from * 1.0e9 > 1.0 ? record_from * 1.0e9 : 1.0) - 0.5);
      forever begin
        $fdisplay(wave, "%.12e %.12e", $realtime * 1.0e-9, outp - outn);
        #(sample_ns);
      end
    end
  end

  always @(dut.settle)
    $display("settle %b at %.9e", dut.settle, $realtime * 1.0e-9);

  always @(dut.range_hi)
    $display("range_hi %b at %.9e", dut.range_hi, $realtime * 1.0e-9);

endmodule
