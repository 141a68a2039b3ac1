// Real-number model of the helder-mixer passive 4-path receive front end.
`timescale 1ps / 1fs

module helder_mixer #(
    parameter string PARAMS_FILE = "",  // used when +helder_params is not given
    parameter real   STEP_PS     = 5.0  // internal integration step
) (
    input  real  VDD,
    input  real  VSS,
    input  logic CLKP,
    input  logic CLKN,
    input  real  RFP,
    input  real  RFN,
    input  logic HIGH_RANGE,
    input  logic EN,
    input  logic TUNE0,
    input  logic TUNE1,
    input  logic TUNE2,
    input  logic TUNE3,
    output real  BBIP,
    output real  BBIN,
    output real  BBQP,
    output real  BBQN,
    output real  VCM
);

  localparam real PI = 3.14159265358979;
  localparam real E = 2.71828182845905;
  localparam real CLOCK_TIMEOUT = 2e-9;  // longest half clock period is 0.42 ns
  localparam real CLOCK_GLITCH = 50e-12;  // CLKP equal to CLKN for longer than this is a fault
  localparam real SUPPLY_MIN = 1.08;
  localparam real SUPPLY_MAX = 1.32;
  localparam real BAND_SLACK = 0.02;
  localparam int LOW = 0;
  localparam int HIGH = 1;
  localparam int TOP_CODE = 15;

  // PARAMETERS
  localparam int KEY_COUNT = 22;
  string key_names[KEY_COUNT] = '{
      "low_f_lo", "low_gain_db", "low_bandwidth_hz", "low_ratio", "low_c_rf", "low_tune_code", "low_r_path",
      "low_zin_bandwidth_hz",
      "high_f_lo", "high_gain_db", "high_bandwidth_hz", "high_ratio", "high_c_rf", "high_tune_code", "high_r_path",
      "high_zin_bandwidth_hz",
      "c_rf_step", "r_switch", "c_path", "compression_v", "vcm_share", "vcm_tau"
  };
  real key_values[KEY_COUNT];
  bit key_found[KEY_COUNT];

  real f_lo_fit[2];  // Hz
  real gain_db[2];  // pin-referred, baseband pole taken out
  real bandwidth_hz[2];
  real ratio[2];  // readout over path-capacitor amplitude
  real c_rf[2];  // F, differential, at the fitted code
  int tune_code_fit[2];
  real r_path[2];  // ohm, baseband terminations seen at the RF pins
  real zin_bandwidth_hz[2];  // pole of the path impedance
  real c_rf_step;  // F, differential, one code step of the tuning bank
  real r_switch, c_path, compression_v, vcm_share, vcm_tau;

  function int key_index(string name);
    foreach (key_names[i]) if (key_names[i] == name) return i;
    return -1;
  endfunction

  function real lookup(string name);
    return key_values[key_index(name)];
  endfunction

  // $sscanf in Verilator returns -1 once a format runs past the end of the line, so a
  // count cannot tell a short line from a blank one. Lines are split by hand instead.
  task automatic split_line(input string line, output string first, output string second, output int count);
    int start;
    bit blank;
    first = "";
    second = "";
    count = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      blank = i == line.len() || line[i] <= " ";  // space, tab, CR or LF
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        if (count == 0) first = line.substr(start, i - 1);
        if (count == 1) second = line.substr(start, i - 1);
        count++;
        start = -1;
      end
    end
  endtask

  // decimal number with an optional exponent
  function automatic bit is_number(string word);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  task load_parameters();
    string path, line, key, text;
    int fd, count, index, number;
    real value;

    if (!$value$plusargs("helder_params=%s", path)) path = PARAMS_FILE;
    if (path == "") $fatal(1, "helder_mixer: no parameter file, give +helder_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "helder_mixer: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      split_line(line, key, text, count);
      if (count == 0) continue;
      if (count != 2) $fatal(1, "helder_mixer: %s:%0d: not a 'key value' line: %s", path, number, line);
      if (!is_number(text)) $fatal(1, "helder_mixer: %s:%0d: %s is not a number", path, number, key);
      value = text.atoreal();
      index = key_index(key);
      if (index < 0) $fatal(1, "helder_mixer: %s:%0d: unknown key %s", path, number, key);
      if (key_found[index]) $fatal(1, "helder_mixer: %s:%0d: %s given twice", path, number, key);
      key_values[index] = value;
      key_found[index] = 1;
    end
    $fclose(fd);
    foreach (key_names[i])
      if (!key_found[i]) $fatal(1, "helder_mixer: %s has no %s", path, key_names[i]);

    foreach (f_lo_fit[index]) begin
      string prefix;
      prefix = index == HIGH ? "high_" : "low_";
      f_lo_fit[index] = lookup({prefix, "f_lo"});
      gain_db[index] = lookup({prefix, "gain_db"});
      bandwidth_hz[index] = lookup({prefix, "bandwidth_hz"});
      ratio[index] = lookup({prefix, "ratio"});
      c_rf[index] = lookup({prefix, "c_rf"});
      tune_code_fit[index] = $rtoi(lookup({prefix, "tune_code"}));
      r_path[index] = lookup({prefix, "r_path"});
      zin_bandwidth_hz[index] = lookup({prefix, "zin_bandwidth_hz"});
      if (f_lo_fit[index] <= 0 || bandwidth_hz[index] <= 0 || ratio[index] <= 0 || c_rf[index] < 0
          || r_path[index] <= 0 || zin_bandwidth_hz[index] <= 0)
        $fatal(1, "helder_mixer: %s: a %s parameter is out of range", path, prefix);
      if (lookup({prefix, "tune_code"}) != tune_code_fit[index] || tune_code_fit[index] < 0
          || tune_code_fit[index] > TOP_CODE)
        $fatal(1, "helder_mixer: %s: %stune_code is not a code from 0 to %0d", path, prefix, TOP_CODE);
    end
    c_rf_step = lookup("c_rf_step");
    foreach (c_rf[index])
      if (c_rf_step < 0 || c_rf[index] - tune_code_fit[index] * c_rf_step < 0)
        $fatal(1, "helder_mixer: %s: c_rf_step leaves a negative RF capacitance", path);
    r_switch = lookup("r_switch");
    c_path = lookup("c_path");
    compression_v = lookup("compression_v");
    vcm_share = lookup("vcm_share");
    vcm_tau = lookup("vcm_tau");
    if (r_switch <= 0 || c_path <= 0 || compression_v <= 0 || vcm_share <= 0 || vcm_share >= 1 || vcm_tau <= 0)
      $fatal(1, "helder_mixer: %s: a global parameter is out of range", path);
  endtask

  // STATE
  int range = LOW;
  bit enabled = 0;
  bit powered = 0;
  bit clocked = 0;  // clock seen within the time-out and free of faults
  int phase = 0;  // divider state, phase k is PH(90 k)
  int active = -1;  // tracking path, -1 with every phase off
  real path[4];  // differential path-capacitor voltages
  real sampled[4];  // path voltage at the end of its own phase, read on the opposite phase
  real path_i = 0, path_q = 0;  // path-capacitor amplitude
  real readout_i = 0, readout_q = 0;  // stacked readout amplitude
  real baseband_i = 0, baseband_q = 0;  // after the baseband pole
  real peak = 0;  // envelope of RFP - RFN
  real compression = 1;
  real vcm_level = 0;  // VCM above VSS
  real path_scale = 1;
  real sampler_magnitude = 1;
  real v_rf = 0;
  real last_time = 0;

  // LO FROM THE CLOCK
  // Every rising edge of CLKP and of CLKN advances the 2-bit divider state.
  real edge_ring[4];
  int edge_count = 0;
  real last_edge = -1;
  real lo_period = 0;  // s, 0 until four edges have been counted
  real previous_period = 0;
  int steady_edges = 0;  // edges with the same range and LO period
  real mismatch_since = -1;  // CLKP and CLKN equal since, -1 while complementary
  real last_fault = -1;
  logic clkp_before = 1'bx, clkn_before = 1'bx;

  function int selected_range();
    return HIGH_RANGE === 1'b1 ? HIGH : LOW;
  endfunction

  function real lo_frequency();
    return lo_period > 0 ? 1.0 / lo_period : f_lo_fit[selected_range()];
  endfunction

  // TUNING BANK
  // A bit that is X or Z counts as low.
  function int tune_code();
    logic [3:0] bits;
    bits = {TUNE3 === 1'b1, TUNE2 === 1'b1, TUNE1 === 1'b1, TUNE0 === 1'b1};
    return int'(bits);
  endfunction

  // differential RF-node capacitance at the present range and code
  function real rf_capacitance();
    int index;
    index = selected_range();
    return c_rf[index] + (tune_code() - tune_code_fit[index]) * c_rf_step;
  endfunction

  always @(CLKP or CLKN) begin
    if ((CLKP === 1'b1 && CLKN === 1'b0) || (CLKP === 1'b0 && CLKN === 1'b1)) mismatch_since = -1;
    else if (mismatch_since < 0) mismatch_since = $realtime * 1e-12;
    if (CLKP === 1'b1 && clkp_before === 1'b0) count_edge();
    if (CLKN === 1'b1 && clkn_before === 1'b0) count_edge();
    clkp_before = CLKP;
    clkn_before = CLKN;
  end

  task count_edge();
    real now;
    now = $realtime * 1e-12;
    update(now);
    if (active >= 0) sampled[active] = path[active];
    phase = (phase + 1) % 4;

    // LO period over the last four edges
    if (last_edge >= 0 && now - last_edge > CLOCK_TIMEOUT) edge_count = 0;
    previous_period = lo_period;
    if (edge_count >= 4) lo_period = now - edge_ring[edge_count % 4];
    edge_ring[edge_count % 4] = now;
    edge_count++;
    last_edge = now;
    // The band is judged only after four edges with the same range and period, so
    // that a change of clock and range together does not warn in passing.
    if (edge_count > 4) begin
      update_scale();
      if (lo_period < 1.01 * previous_period && lo_period > 0.99 * previous_period) steady_edges++;
      else steady_edges = 0;
      if (steady_edges >= 4) check_band();
    end
    update(now);
  endtask

  bit band_warned = 0;

  task check_band();
    real f_lo, low_edge, high_edge;
    f_lo = 1.0 / lo_period;
    low_edge = (range == HIGH ? 0.9e9 : 0.6e9) * (1 - BAND_SLACK);
    high_edge = (range == HIGH ? 1.2e9 : 0.9e9) * (1 + BAND_SLACK);
    if (!band_warned && enabled && (f_lo < low_edge || f_lo > high_edge)) begin
      $warning("helder_mixer: LO at %0.4g GHz is outside the %s range", f_lo * 1e-9, range == HIGH ? "high" : "low");
      band_warned = 1;
    end
  endtask

  // SAMPLER GAIN
  // Held value of a path over the tone amplitude for a tone at f_LO, with the path
  // tracking through r_switch for W = T_LO / 4. It is divided out of the readout, so
  // the fitted gain is the pin-referred gain whatever the tracking time constant.
  // H = (exp(j w W) - exp(-W / tau_s)) / ((1 + j w tau_s) (1 - exp(-W / tau_s)))
  function real sampler_gain(real period);
    real omega, window, tau, decay, numerator, denominator;
    omega = 2 * PI / period;
    window = period / 4;
    tau = r_switch * c_path;
    decay = $exp(-window / tau);
    numerator = $sqrt(1 - 2 * decay * $cos(omega * window) + decay * decay);
    denominator = $sqrt(1 + (omega * tau) ** 2) * (1 - decay);
    return numerator / denominator;
  endfunction

  task update_scale();
    sampler_magnitude = sampler_gain(1.0 / lo_frequency());
    path_scale = 10 ** (gain_db[range] / 20) / (ratio[range] * sampler_magnitude);
  endtask

  // INPUT IMPEDANCE
  // Differential, at RFP - RFN, for a tone at frequency. The terminations reach the pins
  // through the switches as r_path with its own pole, in parallel with the RF-node capacitance:
  // Y = j 2 pi f c_rf + 1 / (r_switch + r_path / (1 + j (f - f_lo) / zin_bandwidth_hz)),
  // with c_rf moved by c_rf_step for every code away from the fitted one
  task input_impedance(input real frequency, output real resistance, output real reactance);
    real detuning, path_re, path_im, path_magnitude, conductance, susceptance, magnitude;
    int index;
    index = selected_range();
    detuning = (frequency - lo_frequency()) / zin_bandwidth_hz[index];
    path_re = r_switch + r_path[index] / (1 + detuning ** 2);
    path_im = -r_path[index] * detuning / (1 + detuning ** 2);
    path_magnitude = path_re ** 2 + path_im ** 2;
    conductance = path_re / path_magnitude;
    susceptance = 2 * PI * frequency * rf_capacitance() - path_im / path_magnitude;
    magnitude = conductance ** 2 + susceptance ** 2;
    resistance = conductance / magnitude;
    reactance = -susceptance / magnitude;
  endtask

  initial begin
    load_parameters();
    foreach (path[k]) begin
      path[k] = 0;
      sampled[k] = 0;
    end
    update_scale();
    update(0);
  end

  // PINS
  // EN, HIGH_RANGE and the supplies are applied when they change, after the states
  // have been brought up to that time with the old values. Changes at time 0 are
  // picked up by the first step, once a testbench has driven every pin.
  bit en_warned = 0, range_warned = 0, tune_warned = 0, supply_flagged = 0, started = 0;
  real supply = 0, vss_level = 0;

  task apply_pins();
    int new_range;

    if (EN !== 1'b0 && EN !== 1'b1 && !en_warned) begin
      $warning("helder_mixer: EN is %b, taken as low", EN);
      en_warned = 1;
    end
    enabled = EN === 1'b1;

    vss_level = VSS;
    supply = VDD - vss_level;
    powered = supply >= SUPPLY_MIN && supply <= SUPPLY_MAX;
    if (!powered && !supply_flagged)
      $error("helder_mixer: VDD - VSS = %g V is outside %g to %g V", supply, SUPPLY_MIN, SUPPLY_MAX);
    supply_flagged = !powered;

    // A part enabled from the start begins at its operating point, as in the transistor benches.
    if (!started && enabled && powered) vcm_level = vcm_share * supply;
    started = 1;
    if (!enabled || !powered) begin
      for (int k = 0; k < 4; k++) begin
        path[k] = 0;
        sampled[k] = 0;
      end
      baseband_i = 0;
      baseband_q = 0;
      peak = 0;
      vcm_level = 0;
    end

    if (HIGH_RANGE !== 1'b0 && HIGH_RANGE !== 1'b1 && !range_warned) begin
      $warning("helder_mixer: HIGH_RANGE is %b, taken as low", HIGH_RANGE);
      range_warned = 1;
    end
    if ((^{TUNE3, TUNE2, TUNE1, TUNE0}) === 1'bx && !tune_warned) begin
      $warning("helder_mixer: TUNE3 to TUNE0 are %b, an unknown bit is taken as low", {TUNE3, TUNE2, TUNE1, TUNE0});
      tune_warned = 1;
    end

    new_range = HIGH_RANGE === 1'b1 ? HIGH : LOW;
    if (new_range != range) begin
      range = new_range;
      steady_edges = 0;
      update_scale();
    end
  endtask

  always @(EN or HIGH_RANGE or VDD or VSS or TUNE0 or TUNE1 or TUNE2 or TUNE3)
    if ($realtime > 0) begin
      update($realtime * 1e-12);
      apply_pins();
      update($realtime * 1e-12);
    end

  // UPDATE
  // Brings every state from last_time to now and drives the outputs. It is one task
  // with the steps written out, because every call costs Icarus more than the
  // arithmetic, and it runs on every step and every clock edge.
  bit rf_warned = 0;
  real decay_dt = -1, path_decay, pole_decay, vcm_decay;
  int decay_range = -1;

  task update(real now);
    real dt, v_rf_now, slope, tau_s, magnitude;

    if (!started && now > 0) apply_pins();

    // differential RF input
    // A NaN fails both comparisons. Verilator takes NaN == NaN as true, so that test is not used.
    v_rf_now = RFP - RFN;
    if (!(v_rf_now < 1e30 && v_rf_now > -1e30)) begin
      if (!rf_warned) $warning("helder_mixer: RFP - RFN is not a finite number, taken as 0");
      rf_warned = 1;
      v_rf_now = 0.0;
    end

    dt = now - last_time;
    if (dt > 0.0 && enabled && powered) begin
      // Decays over a whole step are kept, since most updates are whole steps.
      if (dt != decay_dt || range != decay_range) begin
        decay_dt = dt;
        decay_range = range;
        path_decay = E ** (-dt / (r_switch * c_path));
        pole_decay = E ** (-dt * 2 * PI * bandwidth_hz[range]);
        vcm_decay = E ** (-dt / vcm_tau);
      end

      // path sampling through the switch, exact for an input linear across dt
      if (active >= 0) begin
        tau_s = r_switch * c_path;
        slope = (v_rf_now - v_rf) / dt;
        path[active] = v_rf_now - slope * tau_s + (path[active] - v_rf + slope * tau_s) * path_decay;
      end

      // baseband pole
      baseband_i = readout_i + (baseband_i - readout_i) * pole_decay;
      baseband_q = readout_q + (baseband_q - readout_q) * pole_decay;

      // envelope, instant attack and release with the pole
      magnitude = v_rf_now < 0.0 ? -v_rf_now : v_rf_now;
      peak = peak * pole_decay;
      if (magnitude > peak) peak = magnitude;

      // VCM after EN rises
      if (vcm_level != vcm_share * supply)
        vcm_level = vcm_share * supply + (vcm_level - vcm_share * supply) * vcm_decay;
    end
    if (dt > 0.0) begin
      v_rf = v_rf_now;
      last_time = now;
    end

    // clock state
    if (mismatch_since >= 0.0 && now - mismatch_since > CLOCK_GLITCH) begin
      last_fault = now;
      edge_count = 0;
    end
    clocked = last_edge >= 0.0 && now - last_edge <= CLOCK_TIMEOUT && (last_fault < 0.0 || now - last_fault > CLOCK_TIMEOUT);
    active = enabled && powered && clocked ? phase : -1;

    // stacked readout
    // The readout switches carry the held path voltages, so I and Q change only at
    // phase edges, and with every phase off the baseband decays to VCM.
    compression = (1.0 + (peak / compression_v) ** 2.0) ** -0.5;
    if (clocked) begin
      path_i = compression * path_scale * (sampled[0] - sampled[2]) / 2.0;
      path_q = compression * path_scale * (sampled[1] - sampled[3]) / 2.0;
    end else begin
      path_i = 0.0;
      path_q = 0.0;
    end
    readout_i = ratio[range] * path_i;
    readout_q = ratio[range] * path_q;

    // outputs
    // With the bias off the baseband rests at VSS, and without a valid supply at 0 V.
    if (!powered || !enabled) begin
      VCM = powered ? vss_level : 0.0;
      BBIP = VCM;
      BBIN = VCM;
      BBQP = VCM;
      BBQN = VCM;
    end else begin
      VCM = vss_level + vcm_level;
      BBIP = VCM + baseband_i / 2.0;
      BBIN = VCM - baseband_i / 2.0;
      BBQP = VCM + baseband_q / 2.0;
      BBQN = VCM - baseband_q / 2.0;
    end
  endtask

  always #(STEP_PS) update($realtime * 1e-12);

endmodule
