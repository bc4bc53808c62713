// Real-number model of the switched-bias MEMS microphone preamplifier.

`timescale 1ns / 1ps

module preamp (
  input  real  vdd, vss, vmic,      // supplies, V
  input  real  micp, micn,          // microphone signal behind its 2 pF (open-circuit), V
  output real  outp, outn,          // differential output, V
  input  real  ibias,               // bias current sunk by the bench, A
  input  logic clk, rst_n, range,
  input  logic trim2, trim1, trim0
);

  localparam real STEP = 500.0;     // ns, signal path update
  localparam real DT = STEP * 1.0e-9;
  localparam real PI = 3.141592653589793;
  localparam int  NOISE_POLES = 12;
  localparam int  MAX_ORDER = 11;

  // PHASE GENERATOR
  logic park_l, park_l_b, gate_l, gate_l_b, drain_l, drain_l_b;
  logic park_r, park_r_b, gate_r, gate_r_b, drain_r, drain_r_b;
  logic settle, range_hi;

  phasegen phases (
    .clk       (clk),
    .rst_n     (rst_n),
    .range     (range),
    .park_l    (park_l),
    .park_l_b  (park_l_b),
    .gate_l    (gate_l),
    .gate_l_b  (gate_l_b),
    .drain_l   (drain_l),
    .drain_l_b (drain_l_b),
    .park_r    (park_r),
    .park_r_b  (park_r_b),
    .gate_r    (gate_r),
    .gate_r_b  (gate_r_b),
    .drain_r   (drain_r),
    .drain_r_b (drain_r_b),
    .settle    (settle),
    .range_hi  (range_hi)
  );

  // PARAMETERS
  // A corner's values come as plusargs from the parameter file that the model bench writes.
  // Any value left out keeps the specification's design value, which is what a logic bench
  // without a corner runs on: ideal amplifier, no noise, no offset, linear.
  real cm, cc, cp_mic;                       // F
  real cf_high [8], cf_low [8];              // F, by trim code
  real loop_re, loop_im, loop_cf;            // loop gain at 1 kHz and the C_F it was taken at
  real rb, rf;                               // Ohm
  real offset_l, offset_r, common_mode;      // V
  bit  common_mode_given;
  real noise_white;                          // V^2/Hz
  real noise_pole [NOISE_POLES];             // Hz
  real noise_level [NOISE_POLES];            // V^2/Hz below each pole
  real shape [MAX_ORDER+1];                  // y = u + sum shape[k] u^k
  real swing_high, swing_low;                // V, limits of the fitted transfer
  bit  noise_on;

  function automatic real setting(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  initial begin
    cm = setting("cm", 2.0e-12);
    cc = setting("cc", 6.0e-12);
    cp_mic = setting("cp_mic", 0.0);
    for (int code = 0; code < 8; code++) begin
      cf_high[code] = setting($sformatf("cf_high_%0d", code), 0.5e-12 * (1.0 + 0.035 * (code - 4)));
      cf_low[code] = setting($sformatf("cf_low_%0d", code), 3.0 * cf_high[code]);
    end
    loop_re = setting("loop_re", 0.0);
    loop_im = setting("loop_im", 0.0);
    loop_cf = setting("loop_cf", 0.0);
    rb = setting("rb", 1.0e14);
    rf = setting("rf", 1.0e14);
    offset_l = setting("offset_l", 0.0);
    offset_r = setting("offset_r", 0.0);
    common_mode_given = $test$plusargs("common_mode=");
    common_mode = setting("common_mode", 0.0);
    noise_white = setting("noise_white", 0.0);
    for (int k = 0; k < NOISE_POLES; k++) begin
      noise_pole[k] = setting($sformatf("noise_pole_%0d", k), 1.0);
      noise_level[k] = setting($sformatf("noise_level_%0d", k), 0.0);
    end
    for (int k = 0; k <= MAX_ORDER; k++)
      shape[k] = setting($sformatf("shape_%0d", k), 0.0);
    swing_high = setting("swing_high", 1.0e3);
    swing_low = setting("swing_low", -1.0e3);
    noise_on = setting("noise", 1.0) != 0.0;
    if (!$test$plusargs("corner"))
      $display("preamp: no corner parameters, running on design values");
  end

  // GAIN
  logic [2:0] code;
  real        cf;

  assign code = {trim2, trim1, trim0};

  // Closed-loop share T/(1+T); the loop gain scales with the feedback factor, so with C_F.
  function automatic real loop_share(input real cap);
    real t_re, t_im;
    if (loop_cf <= 0.0)
      return 1.0;
    t_re = loop_re * cap / loop_cf;
    t_im = loop_im * cap / loop_cf;
    return $sqrt((t_re * t_re + t_im * t_im) / ((1.0 + t_re) * (1.0 + t_re) + t_im * t_im));
  endfunction

  // COMPRESSION
  function automatic real compress(input real linear);
    real u, y;
    u = linear > swing_high ? swing_high : linear < swing_low ? swing_low : linear;
    y = 0.0;
    for (int k = MAX_ORDER; k >= 2; k--)
      y = (y + shape[k]) * u;
    return u + y * u;
  endfunction

  // NOISE
  // White floor plus first-order low-passed sequences whose plateaus add up to the measured
  // density. A sequence of variance s^2 per step has a one-sided density of 2 s^2 DT.
  integer noise_seed = 1;
  real    white_sigma;
  real    pink [NOISE_POLES], pink_alpha [NOISE_POLES], pink_sigma [NOISE_POLES];

  initial begin
    #0;
    white_sigma = $sqrt(noise_white / (2.0 * DT));
    for (int k = 0; k < NOISE_POLES; k++) begin
      pink[k] = 0.0;
      pink_alpha[k] = $exp(-2.0 * PI * noise_pole[k] * DT);
      pink_sigma[k] = (1.0 - pink_alpha[k]) * $sqrt(noise_level[k] / (2.0 * DT));
    end
  end

  function automatic real normal();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real noise_sample();
    real total;
    total = white_sigma * normal();
    for (int k = 0; k < NOISE_POLES; k++)
      if (pink_sigma[k] > 0.0) begin
        pink[k] = pink_alpha[k] * pink[k] + pink_sigma[k] * normal();
        total += pink[k];
      end
    return total;
  endfunction

  // PATH OFFSET
  // Each path holds its own output offset, so the output steps at every swap.
  wire path_l = gate_l && drain_l;
  wire path_r = gate_r && drain_r;
  real path_offset = 0.0;

  always @(path_l, path_r, offset_l, offset_r)
    if (path_l && path_r)
      path_offset = 0.5 * (offset_l + offset_r);
    else if (path_l)
      path_offset = offset_l;
    else if (path_r)
      path_offset = offset_r;

  // SIGNAL PATH
  // The microphone node (C_M, C_C and its parasitic against R_B) and the feedback capacitor
  // (against R_F) are each a leaky integrator of the charge they receive. While settle is high,
  // or unknown before the first reset, their switches short R_B and R_F, so both are reset and
  // the output carries the offset alone. The feedback state is a charge, because a range change
  // switches capacitors in or out from plates held at the input nodes' level, which moves no
  // charge at the virtual grounds, so the output rescales to the new C_F at once.
  real source, source_last = 0.0;
  real mic_node = 0.0;                       // V, differential, about vmic
  real charge, charge_last = 0.0;            // C, into the virtual grounds
  real held = 0.0;                           // C on C_F
  real feedback = 0.0;                       // V across C_F
  real swing = 0.0;                          // V, differential output less the offset

  always #(STEP) begin
    real c_mic;
    c_mic = cm + cc + cp_mic;
    source = micp - micn + (noise_on && white_sigma > 0.0 ? noise_sample() : 0.0);

    if (settle !== 1'b0) begin
      mic_node = 0.0;
      charge = 0.0;
      held = 0.0;
      feedback = 0.0;
      swing = 0.0;
    end else begin
      cf = range_hi ? cf_high[code] : cf_low[code];
      mic_node = mic_node * $exp(-DT / (rb * c_mic)) + cm / c_mic * (source - source_last);
      charge = cc * mic_node;
      held = held * $exp(-DT / (rf * cf)) + charge - charge_last;
      feedback = held / cf;
      swing = compress(feedback * loop_share(cf));
    end

    source_last = source;
    charge_last = charge;
  end

  // OUTPUTS
  function automatic real clamp(input real level);
    return level > vdd ? vdd : level < vss ? vss : level;
  endfunction

  real centre, vdiff;
  bit  powered;

  always @* begin
    powered = ibias > 0.0 && vdd > vss;
    centre = common_mode_given ? common_mode : 0.5 * (vdd + vss);
    vdiff = swing + path_offset;
    outp = powered ? clamp(centre + 0.5 * vdiff) : vss;
    outn = powered ? clamp(centre - 0.5 * vdiff) : vss;
  end

endmodule
