// Real-number model of the cadtrilevel loop, one step of its charge equations per clock.
`timescale 1ns / 1ps
module cadtrilevel_model (
  input  logic clk,      // modulator clock, high is phase 1
  input  logic enable,   // bias on; low is power-down
  input  logic run,      // clock generator enable
  input  logic rst,      // integrators and code latches held in reset
  input  real  u,        // differential input, V
  output logic dp,
  output logic dn,
  output logic settled   // bias within 1% and both integrator common modes within 10 mV
);

  localparam int    MAX_PARAMETERS = 256;
  localparam int    MAX_POINTS = 64;
  localparam int    OSR = 128;
  localparam real   UNIT_PF = 0.5;             // cap_mim_m3_1 unit of Cs1, Cd1 and Ci1
  localparam real   PI = 3.14159265358979323846;
  localparam int    MISMATCH_STREAM = 0;
  localparam int    NOISE_STREAM = 1;
  localparam real   CM_BAND_V = 0.01;
  localparam real   TIME_PRECISION_NS = 0.001;

  // Weights of the summing array in the ideal loop, a1/k1 and a2/(k1 k2) of the NTF synthesis
  localparam real   IDEAL_WEIGHT_X1 = 1.5620971670050792;
  localparam real   IDEAL_WEIGHT_X2 = 0.9150553346869854;

  // Wake defaults from the transistor runs. The bias reaches 1% of its ota1 supply in 4.1 us
  // (bias note, tt and ss_cold). With the replica CMFB reference every common mode stays within
  // 5.7 mV of its final value from the release on (wake note, ss_cold), and the earlier ota2
  // step of 23 mV fell inside 10 mV within 1.9 us, which gives a time constant near 2.3 us.
  localparam real   DEFAULT_BIAS_SETTLE_S = 4.1e-6;
  localparam real   DEFAULT_CM_STEP_V = 5.7e-3;
  localparam real   DEFAULT_CM_TAU_S = 2.3e-6;

  // PARAMETER TABLE
  // Icarus has no associative arrays, so names and values sit in two tables.
  string parameter_names [MAX_PARAMETERS];
  real   parameter_values [MAX_PARAMETERS];
  int    parameter_count;

  bit    ideal;
  bit    noise_on;
  longint unsigned random_state [2];

  // LOOP PARAMETERS
  // Capacitors in pF, index 0 is the p side (INP on its sampling capacitor), 1 the n side
  real vref_v;
  real t_phase2_s;
  real cs1 [2], cd1 [2], ci1 [2], cp1 [2];
  real cs2 [2], ci2 [2], cp2 [2];
  real cu [2][2], c1 [2][2], c2 [2][2], ct [2][2];   // [array][side]
  real cps;
  real mim_sigma;
  int  ota_points [2];                              // index 0 is ota1, 1 is ota2
  real ota_vout [2][MAX_POINTS], ota_gain_db [2][MAX_POINTS];
  real ota_tau_s [2];
  real ota_slew_vps [2];
  real integ1_offset_v;
  real white_sigma_v, flicker_sigma_v;
  real comp_offset_v [2];
  real comp_hysteresis_v;
  real bias_settle_s, cm_step_v, cm_tau_s;

  // STATE
  // Half-circuit outputs of both integrators against their common mode
  real o1 [2], o2 [2];
  real x1, x2;
  int  v;

  // PARAMETER FILE
  task automatic read_parameters(input string path);
    int    file;
    string line;
    string name;
    string equals;
    string rest;
    real   value;
    int    fields;
    int    number;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cadtrilevel_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if (line.len() <= 1)
        $fatal(1, "cadtrilevel_model: %s line %0d is empty", path, number);
      fields = $sscanf(line, "%s %s %f", name, equals, value);
      if (fields != 3 || equals != "=" || $sscanf(line, "%s %s %f %s", name, equals, value, rest) == 4)
        $fatal(1, "cadtrilevel_model: %s line %0d is not 'name = value'", path, number);
      if (parameter_count == MAX_PARAMETERS)
        $fatal(1, "cadtrilevel_model: %s holds more than %0d names", path, MAX_PARAMETERS);
      parameter_names[parameter_count] = name;
      parameter_values[parameter_count] = value;
      parameter_count++;
    end
    $fclose(file);
  endtask

  // The ideal loop takes its own values and ignores the file. A missing name stops a normal run.
  function automatic real value_of(input string name, input real ideal_value);
    if (ideal)
      return ideal_value;
    for (int index = 0; index < parameter_count; index++)
      if (parameter_names[index] == name)
        return parameter_values[index];
    $fatal(1, "cadtrilevel_model: parameter %s is missing", name);
    return ideal_value;
  endfunction

  function automatic real optional_value_of(input string name, input real default_value);
    for (int index = 0; index < parameter_count; index++)
      if (parameter_names[index] == name)
        return parameter_values[index];
    return default_value;
  endfunction

  // RANDOM DRAWS
  // The draws come from a xorshift64* generator and a Box-Muller step. With $dist_normal the
  // build of version 5.046 gave other codes than Icarus, and noise that barely moved the SNDR,
  // unless another process read the seed or the noise. The integer steps and the C library
  // repeat exactly in both simulators.
  function automatic real uniform_draw(input int stream);
    longint unsigned state;
    state = random_state[stream];
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    random_state[stream] = state;
    state = state * 64'h2545_F491_4F6C_DD1D;
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;   // (0, 1]
  endfunction

  function automatic real normal_draw(input int stream);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform_draw(stream)));
    return radius * $cos(2.0 * PI * uniform_draw(stream));
  endfunction

  function automatic longint unsigned seeded_state(input int seed, input int stream);
    return 64'h9E37_79B9_7F4A_7C15 * (64'(seed) * 2 + 64'(stream) + 1);
  endfunction

  // MISMATCH
  // Each capacitor gets the sigma of a 0.5 pF unit scaled by the square root of its area.
  function automatic real mismatched(input real drawn_pf);
    real draw;
    draw = normal_draw(MISMATCH_STREAM);
    if (ideal)
      return drawn_pf;
    return drawn_pf * (1.0 + mim_sigma / $sqrt(drawn_pf / UNIT_PF) * draw);
  endfunction

  // OTA GAIN
  // Linear interpolation in dB over the differential output, held at the ends of the table
  function automatic real inverse_gain(input int ota, input real out);
    int  last;
    real db;
    if (ideal)
      return 0.0;
    last = ota_points[ota] - 1;
    db = ota_gain_db[ota][last];
    if (out <= ota_vout[ota][0])
      db = ota_gain_db[ota][0];
    else
      for (int index = 1; index <= last; index++)
        if (out <= ota_vout[ota][index]) begin
          db = ota_gain_db[ota][index - 1] + (ota_gain_db[ota][index] - ota_gain_db[ota][index - 1])
               * (out - ota_vout[ota][index - 1]) / (ota_vout[ota][index] - ota_vout[ota][index - 1]);
          break;
        end
    return 10.0 ** (-db / 20.0);
  endfunction

  task automatic read_ota(input int ota);
    string name;
    name = $sformatf("ota%0d", ota + 1);
    ota_points[ota] = int'(value_of({name, "_points"}, 1.0));
    if (ota_points[ota] < 1 || ota_points[ota] > MAX_POINTS)
      $fatal(1, "cadtrilevel_model: %s_points = %0d is outside 1 to %0d", name, ota_points[ota],
             MAX_POINTS);
    for (int index = 0; index < ota_points[ota]; index++) begin
      ota_vout[ota][index] = value_of($sformatf("%s_vout_%0d", name, index + 1), 0.0);
      ota_gain_db[ota][index] = value_of($sformatf("%s_gain_db_%0d", name, index + 1), 200.0);
      if (index > 0 && ota_vout[ota][index] <= ota_vout[ota][index - 1])
        $fatal(1, "cadtrilevel_model: %s_vout is not sorted at point %0d", name, index + 1);
    end
    ota_tau_s[ota] = 1.0 / (2.0 * PI * value_of({name, "_ugf_hz"}, 1e9));
    ota_slew_vps[ota] = value_of({name, "_slew_vps"}, 1e12);
  endtask

  // SETTLING IN PHASE 2
  // Slewing first, then linear settling ("Behavioral modeling of switched-capacitor
  // sigma-delta modulators", Malcovati et al., IEEE Trans. Circuits Syst. I, 2003).
  // The slew rate is differential, so each half-circuit output has half of it.
  function automatic real settled_output(input real start, input real target,
                                         input real tau_s, input real slew_vps);
    real step;
    real half_slew;
    real slew_time;
    real direction;
    if (ideal)
      return target;
    step = target - start;
    direction = step < 0.0 ? -1.0 : 1.0;
    half_slew = slew_vps / 2.0;
    if (direction * step <= half_slew * tau_s)
      return target - step * $exp(-t_phase2_s / tau_s);
    slew_time = direction * step / half_slew - tau_s;
    if (t_phase2_s <= slew_time)
      return start + direction * half_slew * t_phase2_s;
    return target - direction * half_slew * tau_s * $exp(-(t_phase2_s - slew_time) / tau_s);
  endfunction

  // SET-UP
  initial begin
    string path;
    int    seed;

    parameter_count = 0;
    ideal = $test$plusargs("ideal");
    noise_on = !ideal;
    if ($value$plusargs("noise=%d", seed))
      noise_on = !ideal && seed != 0;
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    random_state[MISMATCH_STREAM] = seeded_state(seed, MISMATCH_STREAM);
    random_state[NOISE_STREAM] = seeded_state(seed, NOISE_STREAM);
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    else if (!ideal)
      $fatal(1, "cadtrilevel_model: +params=FILE is needed outside +ideal");

    vref_v = value_of("vref_v", 0.9);
    t_phase2_s = value_of("t_phase2_s", 1.9e-6);
    mim_sigma = value_of("mim_sigma", 0.0);

    // first integrator
    cs1[0] = mismatched(1e12 * value_of("cs1p", 2e-12));
    cs1[1] = mismatched(1e12 * value_of("cs1n", 2e-12));
    cd1[0] = mismatched(1e12 * value_of("cd1p", 2e-12));
    cd1[1] = mismatched(1e12 * value_of("cd1n", 2e-12));
    ci1[0] = mismatched(1e12 * value_of("ci1p", 4e-12));
    ci1[1] = mismatched(1e12 * value_of("ci1n", 4e-12));
    cp1[0] = 1e12 * value_of("cp1p", 0.0);
    cp1[1] = 1e12 * value_of("cp1n", 0.0);

    // second integrator
    cs2[0] = mismatched(1e12 * value_of("cs2p", 0.25e-12));
    cs2[1] = mismatched(1e12 * value_of("cs2n", 0.25e-12));
    ci2[0] = mismatched(1e12 * value_of("ci2p", 0.5e-12));
    ci2[1] = mismatched(1e12 * value_of("ci2n", 0.5e-12));
    cp2[0] = 1e12 * value_of("cp2p", 0.0);
    cp2[1] = 1e12 * value_of("cp2n", 0.0);

    // summing arrays, one value per side as drawn, each capacitor its own draw
    for (int array = 0; array < 2; array++)
      for (int side = 0; side < 2; side++) begin
        cu[array][side] = mismatched(1e12 * value_of("cu", 0.1e-12));
        c1[array][side] = mismatched(1e12 * value_of("c1", 0.1e-12 * IDEAL_WEIGHT_X1));
        c2[array][side] = mismatched(1e12 * value_of("c2", 0.1e-12 * IDEAL_WEIGHT_X2));
        ct[array][side] = mismatched(1e12 * value_of("ct", 0.05e-12));
      end
    cps = 1e12 * value_of("cps", 0.0);

    // OTAs
    read_ota(0);
    read_ota(1);

    // offsets
    integ1_offset_v = ideal ? 0.0 : value_of("integ1_offset_v", 0.0);
    void'($value$plusargs("integ1_offset_v=%f", integ1_offset_v));
    comp_offset_v[0] = ideal ? 0.0 : value_of("comp1_offset_v", 0.0);
    comp_offset_v[1] = ideal ? 0.0 : value_of("comp2_offset_v", 0.0);
    comp_hysteresis_v = ideal ? 0.0 : value_of("comp_hysteresis_v", 0.0);

    // Every noise figure of the parameter file is an estimate from .noise, referred to u.
    // The flicker excess is taken as a white sequence with the same power inside the band.
    white_sigma_v = $sqrt(value_of("ktc1_v2", 0.0) + value_of("ota1_noise_v2", 0.0));
    flicker_sigma_v = $sqrt(OSR * value_of("ota1_flicker_v2", 0.0));
    void'(value_of("temp_c", 27.0));
    void'(value_of("t_phase1_s", 1.9e-6));

    // wake
    bias_settle_s = optional_value_of("bias_settle_s", DEFAULT_BIAS_SETTLE_S);
    cm_step_v = optional_value_of("cm_step_v", DEFAULT_CM_STEP_V);
    cm_tau_s = optional_value_of("cm_tau_s", DEFAULT_CM_TAU_S);
  end

  // SUMMING ARRAY AND COMPARATOR
  // Top plates are reset to VCM in phase 2 and float in phase 1, so each summing node moves by
  // the charge-weighted mean of its inputs. The second array takes its inputs swapped.
  function automatic real summing_input(input int array, input real up, input real un);
    real node [2];
    real input_u [2], threshold [2];
    int  side_of [2];
    side_of[0] = array;
    side_of[1] = 1 - array;
    threshold[0] = -vref_v / 2.0;    // REFN - VCM on the p side of each array
    threshold[1] = vref_v / 2.0;
    input_u[0] = up;
    input_u[1] = un;
    for (int side = 0; side < 2; side++) begin
      int source;
      source = side_of[side];
      node[side] = (cu[array][side] * input_u[source] + c1[array][side] * o1[source]
                    + c2[array][side] * o2[source] + ct[array][side] * threshold[side])
                   / (cu[array][side] + c1[array][side] + c2[array][side] + ct[array][side] + cps);
    end
    return node[0] - node[1];
  endfunction

  // The trip point is the comparator offset, moved by the hysteresis after a stored one.
  function automatic bit decide(input int index, input real difference, input bit stored);
    return difference > comp_offset_v[index] + (stored ? comp_hysteresis_v : 0.0);
  endfunction

  // INTEGRATORS
  // Half-circuit charge balance on the virtual ground, whose error is -out/A. Cs and Cd top
  // plates are reset to the virtual-ground level in phase 1 and join it in phase 2.
  function automatic real integrate1(input int side, input real sample, input real dac,
                                     input real out, input real differential_out);
    real held;
    real charge;
    real total;
    real target;
    held = (ci1[side] + cp1[side]) * out * inverse_gain(0, differential_out);
    charge = ci1[side] * out + held + cs1[side] * sample - cd1[side] * dac;
    total = cs1[side] + cd1[side] + ci1[side] + cp1[side];
    target = charge / ci1[side];

    // the gain at the new output, refined twice
    for (int pass = 0; pass < 2; pass++)
      target = charge / (ci1[side] + total * inverse_gain(0, 2.0 * target));
    return settled_output(out, target, ota_tau_s[0], ota_slew_vps[0]);
  endfunction

  function automatic real integrate2(input int side, input real sample, input real out,
                                     input real differential_out);
    real held;
    real charge;
    real total;
    real target;
    held = (ci2[side] + cp2[side]) * out * inverse_gain(1, differential_out);
    charge = ci2[side] * out + held + cs2[side] * sample;
    total = cs2[side] + ci2[side] + cp2[side];
    target = charge / ci2[side];
    for (int pass = 0; pass < 2; pass++)
      target = charge / (ci2[side] + total * inverse_gain(1, 2.0 * target));
    return settled_output(out, target, ota_tau_s[1], ota_slew_vps[1]);
  endfunction

  // ONE CLOCK
  // The comparators fire at the end of phase 1 and both integrators move in phase 2, so the
  // whole step is taken on the falling clock edge.
  always @(negedge clk or posedge rst or negedge enable) begin
    if (!enable || rst) begin
      o1[0] = 0.0;
      o1[1] = 0.0;
      o2[0] = 0.0;
      o2[1] = 0.0;
      x1 = 0.0;
      x2 = 0.0;
      v = 0;
      dp <= 1'b0;
      dn <= 1'b0;
    end else if (run && !clk) begin
      real noise;
      real up, un;
      real sample_p, sample_n;
      real dac_p;
      real x1_old;
      bit  decision_p, decision_n;

      // noise draws every clock, so the sequence does not depend on +noise
      noise = white_sigma_v * normal_draw(NOISE_STREAM);
      noise = noise + flicker_sigma_v * normal_draw(NOISE_STREAM);
      if (!noise_on)
        noise = 0.0;

      // quantizer
      up = u / 2.0;
      un = -u / 2.0;
      decision_p = decide(0, summing_input(0, up, un), dp);
      decision_n = decide(1, summing_input(1, up, un), dn);
      dp <= decision_p;
      dn <= decision_n;

      // tri-level DAC, each code acts only while the other is low
      v = (decision_p && !decision_n) ? 1 : (decision_n && !decision_p) ? -1 : 0;
      dac_p = v * vref_v / 2.0;

      // both integrators delay, so integ2 takes the x1 of phase 1
      sample_p = (u + integ1_offset_v + noise) / 2.0;
      sample_n = -sample_p;
      x1_old = x1;
      o2[0] = integrate2(0, o1[0], o2[0], x2);
      o2[1] = integrate2(1, o1[1], o2[1], x2);
      o1[0] = integrate1(0, sample_p, dac_p, o1[0], x1_old);
      o1[1] = integrate1(1, sample_n, -dac_p, o1[1], x1_old);
      // The CMFB holds both output common modes at VCM, so the halves keep only x1 and x2.
      x1 = o1[0] - o1[1];
      x2 = o2[0] - o2[1];
      o1[0] = x1 / 2.0;
      o1[1] = -x1 / 2.0;
      o2[0] = x2 / 2.0;
      o2[1] = -x2 / 2.0;
    end
  end

  // WAKE
  // settled rises bias_settle_s after ENABLE, and no earlier than the reset release plus the
  // time that the common-mode step takes to fall inside its band. A change of ENABLE or reset
  // only ever moves that time later, so the waiting process below never wakes too late.
  real enable_time;
  real release_time;
  real settle_time;                          // ns, negative while settling cannot be reached
  int  wake_event;
  bit  enable_seen;
  bit  rst_seen;

  // Whichever of this block and the waiting process runs first at time zero, settled ends low.
  initial begin
    settled = 1'b0;
    settle_time = -1.0;
    wake_event = 0;
    enable_seen = 1'b0;
    rst_seen = 1'b1;
    enable_time = 0.0;
    release_time = 0.0;
  end

  always @(enable or rst) begin
    real common_mode_time;

    if (enable && !enable_seen)
      enable_time = $realtime;
    if (!rst && rst_seen)
      release_time = $realtime;
    enable_seen = enable;
    rst_seen = rst;

    settle_time = enable_time + 1e9 * bias_settle_s;
    if (cm_step_v > CM_BAND_V) begin
      common_mode_time = release_time + 1e9 * cm_tau_s * $ln(cm_step_v / CM_BAND_V);
      if (rst)
        settle_time = -1.0;
      else if (common_mode_time > settle_time)
        settle_time = common_mode_time;
    end
    if (!enable)
      settle_time = -1.0;
    settled = 1'b0;
    wake_event++;
  end

  always begin
    if (settle_time < 0.0)
      @(wake_event);
    else if (settle_time - $realtime >= TIME_PRECISION_NS)
      #(settle_time - $realtime);
    else begin
      settled = 1'b1;
      @(wake_event);
    end
  end

endmodule
