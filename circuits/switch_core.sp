.subckt switch_core RFP RFN G0 G90 G180 G270 BBIP BBIN BBQP BBQN VSS

* PATH CAPACITORS
* MINUS faces the bottom plate, so the plate's substrate parasitic loads A and not the RF node.
XCP0 RFP AP0 cap_cmim w=73u l=73u $ 8 pF: about twice CR, to keep charge sharing off the stacking ratio
XCN0 RFN AN0 cap_cmim w=73u l=73u
XCP90 RFP AP90 cap_cmim w=73u l=73u
XCN90 RFN AN90 cap_cmim w=73u l=73u
XCP180 RFP AP180 cap_cmim w=73u l=73u
XCN180 RFN AN180 cap_cmim w=73u l=73u
XCP270 RFP AP270 cap_cmim w=73u l=73u
XCN270 RFN AN270 cap_cmim w=73u l=73u

* BOTTOM-PLATE SWITCHES
XSBP0 AP0 G0 AN0 VSS sg13_lv_nmos w=40u l=0.13u ng=20 $ 40u: Ron small against the 200 ohm source
XSBP90 AP90 G90 AN90 VSS sg13_lv_nmos w=40u l=0.13u ng=20
XSBP180 AP180 G180 AN180 VSS sg13_lv_nmos w=40u l=0.13u ng=20
XSBP270 AP270 G270 AN270 VSS sg13_lv_nmos w=40u l=0.13u ng=20

* READOUT SWITCHES
XSROP180 AP180 G0 BBIP VSS sg13_lv_nmos w=30u l=0.13u ng=15 $ 30u: Ron small against R_T, for the stacking ratio
XSRON180 AN180 G0 BBIN VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSROP270 AP270 G90 BBQP VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSRON270 AN270 G90 BBQN VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSROP0 AP0 G180 BBIN VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSRON0 AN0 G180 BBIP VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSROP90 AP90 G270 BBQN VSS sg13_lv_nmos w=30u l=0.13u ng=15
XSRON90 AN90 G270 BBQP VSS sg13_lv_nmos w=30u l=0.13u ng=15

* READOUT CAPACITORS
XCRBBIP BBIP VSS cap_cmim w=48.3u l=48.3u $ 3.5 pF: droop between refreshes against charge sharing
XCRBBIN BBIN VSS cap_cmim w=48.3u l=48.3u
XCRBBQP BBQP VSS cap_cmim w=48.3u l=48.3u
XCRBBQN BBQN VSS cap_cmim w=48.3u l=48.3u

* BOTTOM-PLATE BLEEDS
* Each bottom plate is tied to its readout node through about 200 kohm so that the operating
* point puts it at VCM. Without them the plates float at leakage levels and the first LO cycles
* pull VCM down by up to 0.1 V, which then takes about 1 us to recover.
XRBP180 AP180 BBIP VSS rhigh w=0.5u l=68u b=0 $ 200k: under 1 % of R_T loading
XRBN180 AN180 BBIN VSS rhigh w=0.5u l=68u b=0
XRBP270 AP270 BBQP VSS rhigh w=0.5u l=68u b=0
XRBN270 AN270 BBQN VSS rhigh w=0.5u l=68u b=0
XRBP0 AP0 BBIN VSS rhigh w=0.5u l=68u b=0
XRBN0 AN0 BBIP VSS rhigh w=0.5u l=68u b=0
XRBP90 AP90 BBQN VSS rhigh w=0.5u l=68u b=0
XRBN90 AN90 BBQP VSS rhigh w=0.5u l=68u b=0

* RF CAPACITORS
* Two per RF node, one at each end of the core. The drawn bottom plates have about 50 fF to the
* substrate, a fifth of the first estimate, so these restore the 1.07 pF that tunes the transformer.
XCRFPI RFP VSS cap_cmim w=15.54u l=15.54u $ sized from the extracted core
XCRFPQ RFP VSS cap_cmim w=15.54u l=15.54u
XCRFNI RFN VSS cap_cmim w=15.54u l=15.54u
XCRFNQ RFN VSS cap_cmim w=15.54u l=15.54u

.ends switch_core
