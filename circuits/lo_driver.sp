.subckt lo_driver VDD VSS IN HIGH_RANGE OUT

* RANGE COMPLEMENT
XMRN range_bar HIGH_RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static pin
XMRP range_bar HIGH_RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static pin

* SEGMENT A
XMA1N a1 IN VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 $ 0.6u let mismatch move the gap by up to 4 ps
XMA1P a1 IN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ p/n 1.6
* The a2 ratio trims rise minus fall. Each 50 nm of a2 nMOS adds about 3 ps at slow_hot and 1 ps at fast_cold.
XMA2N a2 a1 VSS VSS sg13_lv_nmos w=1.67u l=0.13u ng=1 $ sets the low-range gap
XMA2P a2 a1 VDD VDD sg13_lv_pmos w=5u l=0.18u ng=2 $ long against length mismatch, same drive as 3.3u at 0.13u
XMA3N a3 a2 VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=2 $ fanout 2.5 onto the output pair
XMA3P a3 a2 VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=4 $ p/n 2.8, speeds the OUT fall
XMA4N OUT a3 VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=4 $ half the gate line: 66 um of switch gate and 60 fF of wire
XMA4P OUT a3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ p/n 2.4, equal OUT edges

* SEGMENT B ENABLE GATE
XMB1NA b1 IN b1_stack VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, 2.7 times a1
XMB1NB b1_stack HIGH_RANGE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, 2.7 times a1
XMB1PA b1 IN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ as a1
XMB1PB b1 HIGH_RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static hold
XMB2N b2 b1 VSS VSS sg13_lv_nmos w=1.76u l=0.13u ng=1 $ sets the high-range gap with a2
XMB2P b2 b1 VDD VDD sg13_lv_pmos w=5u l=0.18u ng=2 $ as a2

* SEGMENT B SPLIT GATE DRIVE
* gate_p falls through a stack and gate_n through one device, so the output nMOS turns off before the pMOS turns on.
* The nMOS stack of gate_p and both pull devices of gate_n are sized for the extracted wiring at the slow corners.
XMB3NA gate_p b2 b3_stack VSS sg13_lv_nmos w=6.4u l=0.13u ng=2 $ stacked
XMB3NB b3_stack HIGH_RANGE VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=2 $ stacked
XMB3PA gate_p b2 VDD VDD sg13_lv_pmos w=4.4u l=0.13u ng=4 $ a3 share of the pMOS gate
XMB3PB gate_p HIGH_RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds gate_p high when disabled
XMB4NA gate_n b2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMB4NB gate_n range_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds gate_n low when disabled
XMB4PA gate_n b2 b4_stack VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ stacked
XMB4PB b4_stack range_bar VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ stacked

* SEGMENT B OUTPUT
XMB5N OUT gate_n VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=4 $ as the segment A output
XMB5P OUT gate_p VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as the segment A output

.ends lo_driver
