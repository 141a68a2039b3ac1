// Stand-in for the helder-mixer model whose BBIP is not a number.
`timescale 1ps / 1fs

module helder_mixer #(
    parameter real STEP_PS = 5.0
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

  real zero = 0;
  real path_i = 1, readout_i = 1.93;

  task input_impedance(input real frequency, output real resistance, output real reactance);
    resistance = 200;
    reactance = 0;
  endtask

  function real lo_frequency();
    return 1e9;
  endfunction

  function real rf_capacitance();
    return 0.3e-12;
  endfunction

  always #(STEP_PS) begin
    BBIP = zero / zero;
    BBIN = 0;
    BBQP = 0;
    BBQN = 0;
    VCM = 0;
  end

endmodule
