// Testbench that drives the helder-mixer model from Thevenin sources at its RF pins.
`timescale 1ps / 1fs

module model_tb #(
    parameter real STEP_PS = 5.0  // model step
);

  localparam real PI = 3.14159265358979;

  // CONDITIONS
  real f_lo = 1e9;
  real high_range = 1;
  real en = 1;
  real en_rise = 0;  // s, EN is low before this time
  real clock = 1;
  real tune_code = 0;
  real vdd = 1.2;
  real f_tone = 1.01e9;
  real tone_vth_re = 0, tone_vth_im = 0, tone_zth_re = 0, tone_zth_im = 0;
  real f_blocker = 0;
  real blocker_vth_re = 0, blocker_vth_im = 0, blocker_zth_re = 0, blocker_zth_im = 0;
  real stop = 130e-9;
  real sample = 10e-12;
  real rf_start = 0;  // s, 0 picks four LO periods
  string out = "model_tb.txt";

  // PINS
  real vdd_pin = 0, vss_pin = 0, rfp = 0, rfn = 0;
  real bbip, bbin, bbqp, bbqn, vcm;
  logic clkp = 0, clkn = 1, range_pin = 0, en_pin = 0;
  logic [3:0] tune_pins = 0;

  helder_mixer #(.STEP_PS(STEP_PS)) dut (
      .VDD(vdd_pin),
      .VSS(vss_pin),
      .CLKP(clkp),
      .CLKN(clkn),
      .RFP(rfp),
      .RFN(rfn),
      .HIGH_RANGE(range_pin),
      .EN(en_pin),
      .TUNE0(tune_pins[0]),
      .TUNE1(tune_pins[1]),
      .TUNE2(tune_pins[2]),
      .TUNE3(tune_pins[3]),
      .BBIP(bbip),
      .BBIN(bbin),
      .BBQP(bbqp),
      .BBQN(bbqn),
      .VCM(vcm)
  );

  task automatic get(string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) value = given;
  endtask

  task automatic show_impedance(input string name, input real frequency, output real z_re, output real z_im);
    dut.input_impedance(frequency, z_re, z_im);
    $display("%szin_re = %.9g", name, z_re);
    $display("%szin_im = %.9g", name, z_im);
  endtask

  // Pin voltage phasor of a source across the model's input impedance
  task automatic pin_phasor(input string name, input real frequency, input real vth_re, input real vth_im,
                            input real zth_re, input real zth_im, output real pin_re, output real pin_im);
    real z_re, z_im, sum_re, sum_im, denominator, ratio_re, ratio_im;
    show_impedance(name, frequency, z_re, z_im);
    sum_re = z_re + zth_re;
    sum_im = z_im + zth_im;
    denominator = sum_re ** 2 + sum_im ** 2;
    ratio_re = (z_re * sum_re + z_im * sum_im) / denominator;
    ratio_im = (z_im * sum_re - z_re * sum_im) / denominator;
    pin_re = vth_re * ratio_re - vth_im * ratio_im;
    pin_im = vth_re * ratio_im + vth_im * ratio_re;
    $display("%spin_amplitude = %.9g", name, $sqrt(pin_re ** 2 + pin_im ** 2));
  endtask

  real tone_re = 0, tone_im = 0, blocker_re = 0, blocker_im = 0;
  bit rf_on = 0;
  int fd;

  initial begin
    get("f_lo", f_lo);
    get("high_range", high_range);
    get("en", en);
    get("en_rise", en_rise);
    get("clock", clock);
    get("tune_code", tune_code);
    get("vdd", vdd);
    get("f_tone", f_tone);
    get("tone_vth_re", tone_vth_re);
    get("tone_vth_im", tone_vth_im);
    get("tone_zth_re", tone_zth_re);
    get("tone_zth_im", tone_zth_im);
    get("f_blocker", f_blocker);
    get("blocker_vth_re", blocker_vth_re);
    get("blocker_vth_im", blocker_vth_im);
    get("blocker_zth_re", blocker_zth_re);
    get("blocker_zth_im", blocker_zth_im);
    get("stop", stop);
    get("sample", sample);
    get("rf_start", rf_start);
    void'($value$plusargs("out=%s", out));
    if (f_lo <= 0 || stop <= 0 || sample <= 0) $fatal(1, "model_tb: f_lo, stop and sample must be positive");
    if (rf_start <= 0) rf_start = 4 / f_lo;
    if (tune_code != $rtoi(tune_code) || tune_code < 0 || tune_code > 15)
      $fatal(1, "model_tb: tune_code %g is not a code from 0 to 15", tune_code);

    vdd_pin = vdd;
    vss_pin = 0;
    range_pin = high_range != 0;
    en_pin = en != 0 && en_rise <= 0;
    tune_pins = 4'($rtoi(tune_code));

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
    $fdisplay(fd, "time bbip bbin bbqp bbqn vcm rf");
  end

  // CLOCK AT 2 F_LO
  // Edges are placed at absolute times so that rounding to the time precision does not add up.
  initial begin
    #0;
    if (clock != 0) begin
      for (int edge_number = 1; ; edge_number++) begin
        #(edge_number * 0.25e12 / f_lo - $realtime);
        clkp = edge_number % 2;
        clkn = !clkp;
      end
    end
  end

  // ENABLE
  initial begin
    #0;
    if (en != 0 && en_rise > 0) begin
      #(en_rise * 1e12);
      en_pin = 1;
    end
  end

  // RF SOURCES
  initial begin
    real z_re, z_im;
    #0;
    #(rf_start * 1e12);
    pin_phasor("", f_tone, tone_vth_re, tone_vth_im, tone_zth_re, tone_zth_im, tone_re, tone_im);
    if (f_blocker > 0)
      pin_phasor("blocker_", f_blocker, blocker_vth_re, blocker_vth_im, blocker_zth_re, blocker_zth_im, blocker_re,
                 blocker_im);
    show_impedance("lo_", dut.lo_frequency(), z_re, z_im);
    $display("lo_frequency = %.9g", dut.lo_frequency());
    $display("c_rf = %.9g", dut.rf_capacitance());
    rf_on = 1;
  end

  // The pins move half a model step after the model integrates, to avoid a race with it.
  // Each tone is a phasor turned by a fixed angle per step, which spares Icarus two
  // calls to $cos and $sin per step.
  initial begin
    real step_s, tone_x, tone_y, tone_cos, tone_sin, blocker_x, blocker_y, blocker_cos, blocker_sin, x;
    #(STEP_PS / 2);
    wait (rf_on);
    #(STEP_PS * $ceil($realtime / STEP_PS - 0.5) + STEP_PS / 2 - $realtime);
    step_s = STEP_PS * 1e-12;
    tone_x = tone_re * $cos(2 * PI * f_tone * $realtime * 1e-12) - tone_im * $sin(2 * PI * f_tone * $realtime * 1e-12);
    tone_y = tone_re * $sin(2 * PI * f_tone * $realtime * 1e-12) + tone_im * $cos(2 * PI * f_tone * $realtime * 1e-12);
    tone_cos = $cos(2 * PI * f_tone * step_s);
    tone_sin = $sin(2 * PI * f_tone * step_s);
    blocker_x = blocker_re * $cos(2 * PI * f_blocker * $realtime * 1e-12)
        - blocker_im * $sin(2 * PI * f_blocker * $realtime * 1e-12);
    blocker_y = blocker_re * $sin(2 * PI * f_blocker * $realtime * 1e-12)
        + blocker_im * $cos(2 * PI * f_blocker * $realtime * 1e-12);
    blocker_cos = $cos(2 * PI * f_blocker * step_s);
    blocker_sin = $sin(2 * PI * f_blocker * step_s);
    forever begin
      rfp = (tone_x + blocker_x) / 2;
      rfn = -rfp;
      x = tone_x * tone_cos - tone_y * tone_sin;
      tone_y = tone_x * tone_sin + tone_y * tone_cos;
      tone_x = x;
      x = blocker_x * blocker_cos - blocker_y * blocker_sin;
      blocker_y = blocker_x * blocker_sin + blocker_y * blocker_cos;
      blocker_x = x;
      #(STEP_PS);
    end
  end

  // RECORD
  initial begin
    #(STEP_PS / 4);
    forever begin
      $fdisplay(fd, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-12, bbip, bbin, bbqp, bbqn, vcm, rfp - rfn);
      if ($realtime * 1e-12 + sample > stop) begin
        $fclose(fd);
        $finish;
      end
      #(sample * 1e12);
    end
  end

endmodule
