.subckt switch_core RFP RFN G0 G90 G180 G270 BBIP BBIN BBQP BBQN TUNE0 TUNE1 TUNE2 TUNE3 VDD VSS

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
XSBP0 AP0 G0 AN0 VSS sg13_lv_nmos w=26u l=0.13u ng=13 $ 26u: Ron still small against the 200 ohm source, cut for LO power
XSBP90 AP90 G90 AN90 VSS sg13_lv_nmos w=26u l=0.13u ng=13
XSBP180 AP180 G180 AN180 VSS sg13_lv_nmos w=26u l=0.13u ng=13
XSBP270 AP270 G270 AN270 VSS sg13_lv_nmos w=26u l=0.13u ng=13

* READOUT SWITCHES
XSROP180 AP180 G0 BBIP VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ 20u: Ron still small against R_T, cut for LO power
XSRON180 AN180 G0 BBIN VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSROP270 AP270 G90 BBQP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSRON270 AN270 G90 BBQN VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSROP0 AP0 G180 BBIN VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSRON0 AN0 G180 BBIP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSROP90 AP90 G270 BBQN VSS sg13_lv_nmos w=20u l=0.13u ng=10
XSRON90 AN90 G270 BBQP VSS sg13_lv_nmos w=20u l=0.13u ng=10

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

* TUNING BANK
* Binary-weighted, with half of every bit at each end of the core. An off bit's plate is
* pulled to VDD through rhigh from the inverted pin, so the drain junction stays reverse
* biased under the RF swing, and an on bit draws no current through it. One inverter a bit
* serves both ends.

* INVERTED PINS
XMINVP0 TUNEB0 TUNE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ static, drives only the pull-ups
XMINVN0 TUNEB0 TUNE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINVP1 TUNEB1 TUNE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN1 TUNEB1 TUNE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINVP2 TUNEB2 TUNE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN2 TUNEB2 TUNE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINVP3 TUNEB3 TUNE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN3 TUNEB3 TUNE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* I END
XCKP0I RFP KP0I cap_cmim w=7.07u l=7.07u $ 75 fF, half of the 0.15 pF step
XMKP0I KP0I TUNE0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ 80 um/pF: Q of 30 at 0.6 GHz
XRKP0I KP0I TUNEB0 VSS rhigh w=0.5u l=40u b=0 $ 110 kohm
XCKP1I RFP KP1I cap_cmim w=10u l=10u
XMKP1I KP1I TUNE1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRKP1I KP1I TUNEB1 VSS rhigh w=0.5u l=40u b=0
XCKP2I RFP KP2I cap_cmim w=14.14u l=14.14u
XMKP2I KP2I TUNE2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XRKP2I KP2I TUNEB2 VSS rhigh w=0.5u l=40u b=0
XCKP3I RFP KP3I cap_cmim w=20u l=20u
XMKP3I KP3I TUNE3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XRKP3I KP3I TUNEB3 VSS rhigh w=0.5u l=40u b=0
XCKN0I RFN KN0I cap_cmim w=7.07u l=7.07u
XMKN0I KN0I TUNE0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XRKN0I KN0I TUNEB0 VSS rhigh w=0.5u l=40u b=0
XCKN1I RFN KN1I cap_cmim w=10u l=10u
XMKN1I KN1I TUNE1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRKN1I KN1I TUNEB1 VSS rhigh w=0.5u l=40u b=0
XCKN2I RFN KN2I cap_cmim w=14.14u l=14.14u
XMKN2I KN2I TUNE2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XRKN2I KN2I TUNEB2 VSS rhigh w=0.5u l=40u b=0
XCKN3I RFN KN3I cap_cmim w=20u l=20u
XMKN3I KN3I TUNE3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XRKN3I KN3I TUNEB3 VSS rhigh w=0.5u l=40u b=0

* Q END
XCKP0Q RFP KP0Q cap_cmim w=7.07u l=7.07u
XMKP0Q KP0Q TUNE0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XRKP0Q KP0Q TUNEB0 VSS rhigh w=0.5u l=40u b=0
XCKP1Q RFP KP1Q cap_cmim w=10u l=10u
XMKP1Q KP1Q TUNE1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRKP1Q KP1Q TUNEB1 VSS rhigh w=0.5u l=40u b=0
XCKP2Q RFP KP2Q cap_cmim w=14.14u l=14.14u
XMKP2Q KP2Q TUNE2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XRKP2Q KP2Q TUNEB2 VSS rhigh w=0.5u l=40u b=0
XCKP3Q RFP KP3Q cap_cmim w=20u l=20u
XMKP3Q KP3Q TUNE3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XRKP3Q KP3Q TUNEB3 VSS rhigh w=0.5u l=40u b=0
XCKN0Q RFN KN0Q cap_cmim w=7.07u l=7.07u
XMKN0Q KN0Q TUNE0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XRKN0Q KN0Q TUNEB0 VSS rhigh w=0.5u l=40u b=0
XCKN1Q RFN KN1Q cap_cmim w=10u l=10u
XMKN1Q KN1Q TUNE1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRKN1Q KN1Q TUNEB1 VSS rhigh w=0.5u l=40u b=0
XCKN2Q RFN KN2Q cap_cmim w=14.14u l=14.14u
XMKN2Q KN2Q TUNE2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XRKN2Q KN2Q TUNEB2 VSS rhigh w=0.5u l=40u b=0
XCKN3Q RFN KN3Q cap_cmim w=20u l=20u
XMKN3Q KN3Q TUNE3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XRKN3Q KN3Q TUNEB3 VSS rhigh w=0.5u l=40u b=0
.ends switch_core
