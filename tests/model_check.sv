// Self-checking testbench of the helder-mixer model with the hand-entered test parameters.
`timescale 1ps / 1fs

module model_check;

  localparam real PI = 3.14159265358979;
  localparam real STEP = 5.0;  // ps, sampling of the outputs and of the RF pins
  localparam real F_IF = 10e6;
  localparam real WINDOW = 100e-9;  // one IF period
  localparam real SETTLE = 50e-9;
  localparam real QUIET_SETTLE = 30e-9;  // the baseband pole decays by 1e-4 or more
  localparam real QUIET_WINDOW = 40e-9;
  localparam real AMPLITUDE = 10e-3;  // differential pin amplitude

  // Values of tests/cases/hand_entered_params.txt, entered again so that a slip in
  // the model's reader shows.
  localparam real LOW_GAIN_DB = 5.3, LOW_BANDWIDTH = 40e6;
  localparam real HIGH_GAIN_DB = 5.3, HIGH_BANDWIDTH = 45e6;
  localparam real RATIO = 1.93;
  localparam real LOW_C_RF = 1.2e-12, HIGH_C_RF = 0.3e-12, C_RF_STEP = 75e-15;
  localparam logic [3:0] LOW_CODE = 13, HIGH_CODE = 1;

  // PINS
  real vdd = 1.2, vss = 0, rfp = 0, rfn = 0;
  real bbip, bbin, bbqp, bbqn, vcm;
  logic clkp = 0, clkn = 1, high_range = 1, en = 1;
  logic [3:0] tune = HIGH_CODE;

  helder_mixer dut (
      .VDD(vdd),
      .VSS(vss),
      .CLKP(clkp),
      .CLKN(clkn),
      .RFP(rfp),
      .RFN(rfn),
      .HIGH_RANGE(high_range),
      .EN(en),
      .TUNE0(tune[0]),
      .TUNE1(tune[1]),
      .TUNE2(tune[2]),
      .TUNE3(tune[3]),
      .BBIP(bbip),
      .BBIN(bbin),
      .BBQP(bbqp),
      .BBQN(bbqn),
      .VCM(vcm)
  );

  int failures = 0;

  task automatic check(bit condition, string what);
    if (condition) $display("ok    %s", what);
    else begin
      $display("FAIL  %s", what);
      failures++;
    end
  endtask

  // CLOCK
  // clock_mode 0 holds CLKP low and CLKN high, 1 runs a complementary clock at 2 f_lo,
  // 2 drives CLKN equal to CLKP, and 3 holds CLKN low with CLKP running.
  int clock_mode = 0;
  real f_lo = 1.2e9;
  initial begin
    real next_edge;
    next_edge = 0;
    forever begin
      next_edge += 0.25e12 / f_lo;
      #(next_edge - $realtime);
      case (clock_mode)
        1: begin
          clkp = !clkp;
          clkn = !clkp;
        end
        2: begin
          clkp = !clkp;
          clkn = clkp;
        end
        3: begin
          clkp = !clkp;
          clkn = 0;
        end
        default: begin
          clkp = 0;
          clkn = 1;
        end
      endcase
    end
  end

  // RF PINS
  // The tone is a phasor turned by a fixed angle every step, which spares $cos and $sin.
  real f_tone = 1.21e9;
  real tone_amplitude = 0;
  bit tone_changed = 0;
  initial begin
    real turn_cos, turn_sin, x, y, next;
    #(STEP / 2);
    forever begin
      if (tone_changed) begin
        x = tone_amplitude * $cos(2 * PI * f_tone * $realtime * 1e-12);
        y = tone_amplitude * $sin(2 * PI * f_tone * $realtime * 1e-12);
        turn_cos = $cos(2 * PI * f_tone * STEP * 1e-12);
        turn_sin = $sin(2 * PI * f_tone * STEP * 1e-12);
        tone_changed = 0;
      end
      rfp = x / 2.0;
      rfn = -rfp;
      next = x * turn_cos - y * turn_sin;
      y = x * turn_sin + y * turn_cos;
      x = next;
      #(STEP);
    end
  end

  // OUTPUT GUARD
  // The outputs are real, so a broken model shows as NaN or infinity rather than X or Z.
  // A NaN stays in the model's states once it appears, so every fourth step is enough.
  // It fails both comparisons, while Verilator takes NaN == NaN as true.
  int bad_outputs = 0;
  function bit invalid(real value);
    return !(value < 1e30 && value > -1e30);
  endfunction
  initial begin
    #(STEP / 4);
    forever begin
      if (invalid(bbip) || invalid(bbin) || invalid(bbqp) || invalid(bbqn) || invalid(vcm)) begin
        if (bad_outputs == 0) $display("FAIL  output not a finite number at %0t", $realtime);
        bad_outputs++;
      end
      #(4 * STEP);
    end
  end

  // MEASUREMENT
  // I and Q amplitude and phase at the IF over one IF period, from the outputs sampled
  // every step.
  real amplitude_i, amplitude_q, phase_i, phase_q;

  task measure();
    real cos_i, sin_i, cos_q, sin_q, turn_cos, turn_sin, x, y, next, i, q;
    int count;
    cos_i = 0;
    sin_i = 0;
    cos_q = 0;
    sin_q = 0;
    x = 1;
    y = 0;
    turn_cos = $cos(2 * PI * F_IF * STEP * 1e-12);
    turn_sin = $sin(2 * PI * F_IF * STEP * 1e-12);
    count = 0;
    repeat ($rtoi(WINDOW * 1e12 / STEP)) begin
      i = bbip - bbin;
      q = bbqp - bbqn;
      cos_i += i * x;
      sin_i += i * y;
      cos_q += q * x;
      sin_q += q * y;
      next = x * turn_cos - y * turn_sin;
      y = x * turn_sin + y * turn_cos;
      x = next;
      count++;
      #(STEP);
    end
    amplitude_i = 2.0 / count * $sqrt(cos_i ** 2 + sin_i ** 2);
    amplitude_q = 2.0 / count * $sqrt(cos_q ** 2 + sin_q ** 2);
    phase_i = $atan2(-sin_i, cos_i) * 180 / PI;
    phase_q = $atan2(-sin_q, cos_q) * 180 / PI;
  endtask

  // Largest |BBI| and |BBQ| and largest output over a shorter window, where no
  // conversion is expected.
  real largest_baseband, largest_output;

  task quiet(real lo, int mode);
    real outputs[5];
    f_lo = lo;
    clock_mode = mode;
    f_tone = lo + F_IF;
    tone_amplitude = AMPLITUDE;
    tone_changed = 1;
    #(QUIET_SETTLE * 1e12);
    largest_baseband = 0;
    largest_output = 0;
    repeat ($rtoi(QUIET_WINDOW * 1e12 / STEP)) begin
      outputs = '{bbip, bbin, bbqp, bbqn, vcm};
      foreach (outputs[n]) begin
        if (outputs[n] > largest_output) largest_output = outputs[n];
        if (-outputs[n] > largest_output) largest_output = -outputs[n];
      end
      outputs = '{bbip - bbin, bbin - bbip, bbqp - bbqn, bbqn - bbqp, 0.0};
      foreach (outputs[n]) if (outputs[n] > largest_baseband) largest_baseband = outputs[n];
      #(STEP);
    end
  endtask

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real wrap(real angle);
    while (angle > 180) angle -= 360;
    while (angle <= -180) angle += 360;
    return angle;
  endfunction

  task automatic run_tone(real lo, bit range, real offset, int mode);
    f_lo = lo;
    clock_mode = mode;
    high_range = range;
    tune = range ? HIGH_CODE : LOW_CODE;
    f_tone = lo + offset;
    tone_amplitude = AMPLITUDE;
    tone_changed = 1;
    #(SETTLE * 1e12);
    measure();
  endtask

  function automatic real expected(real gain_db, real bandwidth);
    return AMPLITUDE * 10 ** (gain_db / 20) / $sqrt(1 + (F_IF / bandwidth) ** 2);
  endfunction

  task automatic check_capacitance(bit range, logic [3:0] code, real expected_c_rf);
    real seen;
    high_range = range;
    tune = code;
    #(STEP);
    seen = dut.rf_capacitance();
    check(magnitude(seen / expected_c_rf - 1) < 1e-6,
          $sformatf("%s range, code %0d: RF capacitance %.4g pF against %.4g pF", range ? "high" : "low", code,
                    seen * 1e12, expected_c_rf * 1e12));
  endtask

  // CASES
  initial begin
    real target, ratio_seen;

    // RF capacitance against the tuning code
    check_capacitance(1, HIGH_CODE, HIGH_C_RF);
    check_capacitance(1, 15, HIGH_C_RF + (15 - HIGH_CODE) * C_RF_STEP);
    check_capacitance(0, LOW_CODE, LOW_C_RF);
    check_capacitance(0, 0, LOW_C_RF - LOW_CODE * C_RF_STEP);

    // upper sideband, high range
    run_tone(1.2e9, 1, F_IF, 1);
    target = expected(HIGH_GAIN_DB, HIGH_BANDWIDTH);
    check(magnitude(amplitude_i / target - 1) < 0.02,
          $sformatf("1.2 GHz, tone 10 MHz above: BBI %.4g mV against %.4g mV", amplitude_i * 1e3, target * 1e3));
    check(magnitude(amplitude_q / target - 1) < 0.02,
          $sformatf("1.2 GHz, tone 10 MHz above: BBQ %.4g mV against %.4g mV", amplitude_q * 1e3, target * 1e3));
    check(magnitude(wrap(phase_q - phase_i - 90)) < 2,
          $sformatf("1.2 GHz, tone 10 MHz above: BBQ leads BBI by %.2f degrees", wrap(phase_q - phase_i)));
    ratio_seen = dut.readout_i / dut.path_i;
    check(magnitude(ratio_seen / RATIO - 1) < 1e-6, $sformatf("readout over path-capacitor amplitude %.4f", ratio_seen));

    // lower sideband, high range
    run_tone(1.2e9, 1, -F_IF, 1);
    check(magnitude(amplitude_i / target - 1) < 0.02,
          $sformatf("1.2 GHz, tone 10 MHz below: BBI %.4g mV against %.4g mV", amplitude_i * 1e3, target * 1e3));
    check(magnitude(wrap(phase_q - phase_i + 90)) < 2,
          $sformatf("1.2 GHz, tone 10 MHz below: BBQ leads BBI by %.2f degrees", wrap(phase_q - phase_i)));

    // upper sideband, low range
    run_tone(0.6e9, 0, F_IF, 1);
    target = expected(LOW_GAIN_DB, LOW_BANDWIDTH);
    check(magnitude(amplitude_i / target - 1) < 0.02,
          $sformatf("0.6 GHz, tone 10 MHz above: BBI %.4g mV against %.4g mV", amplitude_i * 1e3, target * 1e3));
    check(magnitude(wrap(phase_q - phase_i - 90)) < 2,
          $sformatf("0.6 GHz, tone 10 MHz above: BBQ leads BBI by %.2f degrees", wrap(phase_q - phase_i)));

    // no clock
    target = expected(HIGH_GAIN_DB, HIGH_BANDWIDTH);
    quiet(1.2e9, 0);
    check(largest_baseband < 0.01 * target, $sformatf("clock held: largest BBI or BBQ %.3g uV", largest_baseband * 1e6));

    // CLKN equal to CLKP
    run_tone(1.2e9, 1, F_IF, 1);
    quiet(1.2e9, 2);
    check(largest_baseband < 0.01 * target,
          $sformatf("CLKN equal to CLKP: largest BBI or BBQ %.3g uV", largest_baseband * 1e6));

    // CLKN stuck low
    run_tone(1.2e9, 1, F_IF, 1);
    quiet(1.2e9, 3);
    check(largest_baseband < 0.01 * target,
          $sformatf("CLKN stuck low: largest BBI or BBQ %.3g uV", largest_baseband * 1e6));

    // enable low
    en = 0;
    quiet(1.2e9, 1);
    check(largest_output == 0, $sformatf("EN low: largest output %.3g V", largest_output));
    en = 1;

    // supply below its range
    $display("note  VDD at 1.0 V, the model reports an error next");
    vdd = 1.0;
    quiet(1.2e9, 1);
    check(largest_output == 0, $sformatf("VDD at 1.0 V: largest output %.3g V", largest_output));
    vdd = 1.2;

    check(bad_outputs == 0, $sformatf("%0d output samples not a finite number", bad_outputs));
    if (failures == 0) begin
      $display("PASS");
      $finish;
    end else $fatal(1, "FAIL: %0d checks failed", failures);
  end

endmodule
