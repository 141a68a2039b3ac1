.subckt helder_mixer VDD VSS CLKP CLKN RFP RFN HIGH_RANGE EN TUNE0 TUNE1 TUNE2 TUNE3 BBIP BBIN BBQP BBQN VCM

* LO PATH
XDIVIDER VDD VSS CLKP CLKN PH0 PH90 PH180 PH270 lo_divider
XDRIVER0 VDD VSS PH0 HIGH_RANGE DRIVE0 lo_driver
XDRIVER90 VDD VSS PH90 HIGH_RANGE DRIVE90 lo_driver
XDRIVER180 VDD VSS PH180 HIGH_RANGE DRIVE180 lo_driver
XDRIVER270 VDD VSS PH270 HIGH_RANGE DRIVE270 lo_driver

* CORE AND BIAS
XCORE RFP RFN G0 G90 G180 G270 BBIP BBIN BBQP BBQN TUNE0 TUNE1 TUNE2 TUNE3 VDD VSS switch_core
XBIAS VDD VSS EN BBIP BBIN BBQP BBQN VCM bb_bias

* WIRE LOADS
* Estimates for the wiring outside the drawn core, about 0.2 fF/um of metal 2 to 4.
CPH0 PH0 VSS 8f $ 40 um divider to driver
CPH90 PH90 VSS 8f
CPH180 PH180 VSS 8f
CPH270 PH270 VSS 8f

* The capacitance-only extraction of the core leaves out its gate-line resistance
* (two 160 um Metal3 lines of 0.6 um in parallel per phase), so RG carries it.
RG0 DRIVE0 G0 6 $ 50 um to the core, plus the core line to its average switch
RG90 DRIVE90 G90 6
RG180 DRIVE180 G180 6
RG270 DRIVE270 G270 6
CG0 G0 VSS 10f $ 50 um driver to core
CG90 G90 VSS 10f
CG180 G180 VSS 10f
CG270 G270 VSS 10f
CBBIP BBIP VSS 10f $ 50 um core to bias
CBBIN BBIN VSS 10f
CBBQP BBQP VSS 10f
CBBQN BBQN VSS 10f

.ends helder_mixer
