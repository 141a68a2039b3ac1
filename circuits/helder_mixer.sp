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
* Estimates for the wiring between the drawn blocks, about 0.2 fF/um of metal 2 to 4. The LO
* path sits under the core's lower edge at the mouth of its gate channel, the four drivers in a
* row with the divider below them.
XLINES PH0 PH90 PH180 PH270 DRIVE0 DRIVE90 DRIVE180 DRIVE270 G0 G90 G180 G270 VSS helder_mixer_lo_lines
CBBIP BBIP VSS 10f $ 50 um core to bias
CBBIN BBIN VSS 10f
CBBQP BBQP VSS 10f
CBBQN BBQN VSS 10f

.ends helder_mixer

* LO LINES
* Kept apart so that the testbench of the LO path alone uses the same lines.
.subckt helder_mixer_lo_lines PH0 PH90 PH180 PH270 DRIVE0 DRIVE90 DRIVE180 DRIVE270 G0 G90 G180 G270 VSS
CPH0 PH0 VSS 5f $ 25 um divider to driver
CPH90 PH90 VSS 5f
CPH180 PH180 VSS 5f
CPH270 PH270 VSS 5f

* The capacitance-only extraction of the core leaves out its gate-line resistance, from the
* channel mouth through the TopMetal2 channel line and the two Metal3 lines to the switches.
RG0 DRIVE0 G0 12 $ 11.4 to 13.0 ohm to the average switch of each line
RG90 DRIVE90 G90 12
RG180 DRIVE180 G180 12
RG270 DRIVE270 G270 12
CG0 G0 VSS 5f $ 25 um driver to channel mouth
CG90 G90 VSS 5f
CG180 G180 VSS 5f
CG270 G270 VSS 5f
.ends helder_mixer_lo_lines
