// Real-number model of the gelhold flip-around sample-and-hold, one held sample per clock.
module gelhold #(
  parameter int TABLE_POINTS = 256
) (
  input  logic        clk,
  input  logic        restart,                     // the following sample starts a record
  input  real         sample_rate_hz,
  input  int          record_length,
  input  int          tone_bin,
  input  real         amplitude_v,                 // differential peak
  input  real         common_mode_v,
  input  real         track_time_s,
  input  int          track_steps,
  input  real         cs_f,                        // per side
  input  real         source_ohm,                  // driving source, per side
  input  real         reset_ohm,                   // X reset switch, small-signal
  input  real         reset_cubic_v_per_a3,        // X reset switch, cubic term
  input  int          ron_points,
  input  real         ron_level_v [TABLE_POINTS],
  input  real         ron_ohm [TABLE_POINTS],
  input  real         beta,
  input  int          gain_points,
  input  real         gain_level_v [TABLE_POINTS], // differential output
  input  real         gain [TABLE_POINTS],
  input  real         slew_v_per_s,                // differential
  input  real         tau_s,
  input  real         hold_time_s,
  input  logic        noise,
  input  logic        frozen,                      // each track sees its sampling instant's level
  input  real         sampled_noise_vrms,
  input  real         hold_noise_vrms,
  input  logic [63:0] seed,
  output real         sampled_v,                   // vp - vn at the sampling instant
  output real         held_v                       // differential output at the end of the hold
);

  localparam real PI = 3.14159265358979323846;
  localparam real TWO_TO_53 = 9007199254740992.0;
  localparam real SOLVE_TOLERANCE_V = 1.0e-14;
  localparam int SOLVE_ITERATIONS = 200;

  function automatic real absolute(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // TABLES
  function automatic real between(input real v, input real level_low, input real level_high,
                                  input real value_low, input real value_high);
    return value_low + (value_high - value_low) * (v - level_low) / (level_high - level_low);
  endfunction

  function automatic real ron(input real v);
    if (v <= ron_level_v[0]) return ron_ohm[0];
    for (int i = 1; i < ron_points; i++)
      if (v < ron_level_v[i]) return between(v, ron_level_v[i - 1], ron_level_v[i], ron_ohm[i - 1], ron_ohm[i]);
    return ron_ohm[ron_points - 1];
  endfunction

  function automatic real open_loop_gain(input real v);
    if (v <= gain_level_v[0]) return gain[0];
    for (int i = 1; i < gain_points; i++)
      if (v < gain_level_v[i]) return between(v, gain_level_v[i - 1], gain_level_v[i], gain[i - 1], gain[i]);
    return gain[gain_points - 1];
  endfunction

  // INPUT
  function automatic real side_input(input real side, input real phase, input real offset_s);
    real omega = 2.0 * PI * real'(tone_bin) * sample_rate_hz / real'(record_length);
    if (frozen) return common_mode_v + side * 0.5 * amplitude_v * $sin(phase);
    return common_mode_v + side * 0.5 * amplitude_v * $sin(phase + omega * offset_s);
  endfunction

  // TRACK
  // The sampling capacitor's current i runs from the source through Rs + Ron(vin) onto the A
  // plate and leaves X through the reset switch, which lifts X by f(i) = R0 i + r3 i^3. The
  // voltage c across Cs follows dc/dt = i / Cs with vin - c = (Rs + Ron + R0) i + r3 i^3. The
  // input is taken as a straight line across each sub-step and Ron at the sub-step's middle, so
  // the update is exact for a ramp. The cubic drop takes the current that the ramp draws through
  // Cs, which the tracked current reaches within a few Ron Cs and which cannot feed back.
  function automatic real reset_rise(input real current);
    return reset_ohm * current + reset_cubic_v_per_a3 * current * current * current;
  endfunction

  // When PH1E opens, X keeps the charge of Cs and of its own capacitance, which the hold
  // reads as c - (1/beta - 1) f(i).
  function automatic real tracked(input real side, input real phase, input real start);
    real step = track_time_s / real'(track_steps);
    real v = start;
    real current = 0.0;
    real input_start = side_input(side, phase, -track_time_s);
    real input_end, middle, slope, tau, cubic_drop, transient;
    for (int j = 0; j < track_steps; j++) begin
      input_end = side_input(side, phase, -track_time_s + real'(j + 1) * step);
      middle = side_input(side, phase, -track_time_s + (real'(j) + 0.5) * step);
      tau = (source_ohm + ron(middle) + reset_ohm) * cs_f;
      slope = (input_end - input_start) / step;
      cubic_drop = reset_cubic_v_per_a3 * (cs_f * slope) * (cs_f * slope) * (cs_f * slope);
      transient = (v - input_start + cubic_drop + slope * tau) * $exp(-step / tau);
      v = input_end - cubic_drop - slope * tau + transient;
      current = cs_f * (slope - transient / tau);
      input_start = input_end;
    end
    return v - (1.0 / beta - 1.0) * reset_rise(current);
  endfunction

  // STATIC HOLD ERROR
  // integral of dv / A over a stretch on which A is linear, from the values at its ends
  function automatic real linear_piece(input real width, input real gain_start, input real gain_end);
    real ratio = (gain_end - gain_start) / gain_start;
    if (absolute(ratio) < 1.0e-6) return width / gain_start * (1.0 - ratio / 2.0 + ratio * ratio / 3.0);
    return width / gain_start * $ln(1.0 + ratio) / ratio;
  endfunction

  // G(v), the integral of dv' / A(v') from 0 to v
  function automatic real gain_integral(input real v);
    real lower = (v < 0.0) ? v : 0.0;
    real upper = (v < 0.0) ? 0.0 : v;
    real boundary = lower;
    real total = 0.0;
    for (int i = 0; i < gain_points; i++)
      if (gain_level_v[i] > boundary && gain_level_v[i] < upper) begin
        total += linear_piece(gain_level_v[i] - boundary, open_loop_gain(boundary), open_loop_gain(gain_level_v[i]));
        boundary = gain_level_v[i];
      end
    total += linear_piece(upper - boundary, open_loop_gain(boundary), open_loop_gain(upper));
    return (v < 0.0) ? -total : total;
  endfunction

  // vt + G(vt) / beta = vs, by Newton's method kept inside a bracket
  function automatic real static_target(input real vs);
    real estimate = vs - gain_integral(vs) / beta;
    real low = (vs < 0.0) ? vs : estimate;
    real high = (vs < 0.0) ? estimate : vs;
    real v = estimate;
    real residual, step;
    if (vs == 0.0) return 0.0;
    for (int i = 0; i < SOLVE_ITERATIONS; i++) begin
      residual = v + gain_integral(v) / beta - vs;
      if (residual == 0.0) return v;
      if (residual > 0.0) high = v;
      else low = v;
      step = residual / (1.0 + 1.0 / (beta * open_loop_gain(v)));
      v = v - step;
      if (v <= low || v >= high) v = 0.5 * (low + high);
      if (absolute(step) < SOLVE_TOLERANCE_V || high - low < SOLVE_TOLERANCE_V) return v;
    end
    return v;
  endfunction

  // SLEWING AND SETTLING
  function automatic real settling_error(input real delta);
    real magnitude = absolute(delta);
    real direction = (delta < 0.0) ? -1.0 : 1.0;
    real linear_range = slew_v_per_s * tau_s;
    real slewing_s;
    if (magnitude <= linear_range) return delta * $exp(-hold_time_s / tau_s);
    slewing_s = (magnitude - linear_range) / slew_v_per_s;
    if (slewing_s >= hold_time_s) return direction * (magnitude - slew_v_per_s * hold_time_s);
    return direction * linear_range * $exp(-(hold_time_s - slewing_s) / tau_s);
  endfunction

  // RANDOM DRAWS
  function automatic logic [63:0] xorshift(input logic [63:0] state);
    logic [63:0] shifted = state;
    shifted ^= shifted << 13;
    shifted ^= shifted >> 7;
    shifted ^= shifted << 17;
    return shifted;
  endfunction

  // splitmix64 spreads neighbouring seeds apart and never leaves the all-zero state
  // that xorshift cannot get out of
  function automatic logic [63:0] seeded(input logic [63:0] value);
    logic [63:0] mixed = value + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (mixed == 64'd0) ? 64'h2545F4914F6CDD1D : mixed;
  endfunction

  // the top 53 bits, so the conversion to real is exact
  function automatic real uniform(input logic [63:0] state);
    return (real'(state >> 11) + 1.0) / TWO_TO_53;
  endfunction

  function automatic real gaussian(input logic [63:0] first, input logic [63:0] second);
    return $sqrt(-2.0 * $ln(uniform(first))) * $cos(2.0 * PI * uniform(second));
  endfunction

  // STATE
  longint      index;                              // sample number in the record
  logic [63:0] state;

  // SAMPLE
  always_ff @(posedge clk) begin
    logic [63:0] draw [4];
    real phase, positive, negative, sampled, target, held;

    if (restart) begin
      index <= 0;
      state <= seeded(seed);
      sampled_v <= 0.0;
      held_v <= 0.0;
    end else begin
      phase = 2.0 * PI * real'((longint'(tone_bin) * index) % longint'(record_length)) / real'(record_length);
      draw[0] = xorshift(state);
      for (int i = 1; i < 4; i++) draw[i] = xorshift(draw[i - 1]);

      // the input plates sat at the output during the last hold
      positive = tracked(1.0, phase, common_mode_v + 0.5 * held_v);
      negative = tracked(-1.0, phase, common_mode_v - 0.5 * held_v);
      sampled = positive - negative;
      if (noise) sampled = sampled + sampled_noise_vrms * gaussian(draw[0], draw[1]);

      target = static_target(sampled);
      held = target - settling_error(target);
      if (noise) held = held + hold_noise_vrms * gaussian(draw[2], draw[3]);

      index <= index + 1;
      state <= draw[3];
      sampled_v <= sampled;
      held_v <= held;
    end
  end

endmodule
