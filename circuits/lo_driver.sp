.subckt lo_driver VDD VSS IN HIGH_RANGE OUT

* RANGE COMPLEMENT
XMRN range_bar HIGH_RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static pin
XMRP range_bar HIGH_RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static pin

* SEGMENT A
XMA1N a1 IN VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1
XMA1P a1 IN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ p/n 1.6
* The a2 and b2 nMOS widths trim rise minus fall of each segment. A wider one ends the output pulse sooner.
XMA2N a2 a1 VSS VSS sg13_lv_nmos w=3.8u l=0.13u ng=1 $ low-range trim
XMA2P a2 a1 VDD VDD sg13_lv_pmos w=5u l=0.18u ng=2 $ long against length mismatch
XMA3N a3 a2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ widened so that a3 falls in step at the slow corners
XMA3P a3 a2 VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=4 $ p/n 2.1, speeds the OUT fall
XMA4N OUT a3 VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=4 $ half the gate line: 66 um of switch gate and 60 fF of wire
XMA4P OUT a3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ p/n 2.4, equal OUT edges

* SEGMENT B ENABLE GATE
XMB1NA b1 IN b1_stack VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, 2.7 times a1
XMB1NB b1_stack HIGH_RANGE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, 2.7 times a1
XMB1PA b1 IN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ as a1
XMB1PB b1 HIGH_RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static hold
XMB2N b2 b1 VSS VSS sg13_lv_nmos w=3.1u l=0.13u ng=1 $ high-range trim
XMB2P b2 b1 VDD VDD sg13_lv_pmos w=5u l=0.18u ng=2 $ as a2

* SEGMENT B SPLIT GATE DRIVE
* gate_p falls through a stack and gate_n through one device, so the output nMOS turns off before the pMOS turns on.
* Both drives are sized against the extracted wiring, so that segment B switches in step with segment A at every corner.
XMB3NA gate_p b2 b3_stack VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 $ stacked
XMB3NB b3_stack HIGH_RANGE VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 $ stacked
XMB3PA gate_p b2 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4
XMB3PB gate_p HIGH_RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds gate_p high when disabled
XMB4NA gate_n b2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMB4NB gate_n range_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds gate_n low when disabled
XMB4PA gate_n b2 b4_stack VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ stacked
XMB4PB b4_stack range_bar VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ stacked

* SEGMENT B OUTPUT
XMB5N OUT gate_n VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=4 $ as the segment A output
XMB5P OUT gate_p VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as the segment A output

.ends lo_driver
