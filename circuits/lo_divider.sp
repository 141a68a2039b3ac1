.subckt lo_divider VDD VSS CLKP CLKN PH0 PH90 PH180 PH270

* CLOCK INPUT
XCLKP CLKP CKB VDD VSS lo_divider_inv wn=2.25u wp=4.5u $ drives two pass nMOS and two pass pMOS
XCLKN CLKN CK VDD VSS lo_divider_inv wn=2.25u wp=4.5u $ same as XCLKP so CK and CKB cross together

* DIVIDE-BY-TWO LOOP
* Latch I is open while CK is high and takes Q-bar, latch Q is open while CK is low and takes I,
* so (I, Q) steps through (1,0), (1,1), (0,1), (0,0).
XLATCH_I QLB QL CK CKB IL ILB VDD VSS lo_divider_latch
XLATCH_Q IL ILB CKB CK QL QLB VDD VSS lo_divider_latch

* OUTPUT BUFFERS
* Inverting, so each phase sees two inverters after the storage node on both rails.
XBUF_I ILB I VDD VSS lo_divider_inv wn=1.8u wp=4.1u $ one A input (5.5 um of gate) and one B input (7.5 um), its pMOS starts each phase
XBUF_IB IL IB VDD VSS lo_divider_inv wn=1.8u wp=4.1u
XBUF_Q QLB Q VDD VSS lo_divider_inv wn=1.8u wp=4.1u
XBUF_QB QL QB VDD VSS lo_divider_inv wn=1.8u wp=4.1u

* PHASE GATES
* Pin A takes the input that rises to start the phase and pin B the one that falls to end it.
XAND_PH0 I QB PH0 VDD VSS lo_divider_and2
XAND_PH90 Q I PH90 VDD VSS lo_divider_and2
XAND_PH180 IB Q PH180 VDD VSS lo_divider_and2
XAND_PH270 QB IB PH270 VDD VSS lo_divider_and2

.ends lo_divider

.subckt lo_divider_latch D DB CK CKB Q QB VDD VSS

* PASS GATES
XTN S CK D VSS sg13_lv_nmos w=1.35u l=0.13u $ sets the write time of S and SB
XTP S CKB D VDD sg13_lv_pmos w=4.5u l=0.13u $ 3.3 times the nMOS so a rising write keeps pace with a falling one
XTNB SB CK DB VSS sg13_lv_nmos w=1.35u l=0.13u
XTPB SB CKB DB VDD sg13_lv_pmos w=4.5u l=0.13u

* KEEPER
XKN S SB VSS VSS sg13_lv_nmos w=0.3u l=0.4u $ long and narrow, overdriven by the pass gates
XKP S SB VDD VDD sg13_lv_pmos w=0.9u l=0.4u
XKNB SB S VSS VSS sg13_lv_nmos w=0.3u l=0.4u
XKPB SB S VDD VDD sg13_lv_pmos w=0.9u l=0.4u

* OUTPUT DRIVERS
XON Q SB VSS VSS sg13_lv_nmos w=2.25u l=0.13u $ drives the next latch and one buffer
XOP Q SB VDD VDD sg13_lv_pmos w=5.7u l=0.13u
XONB QB S VSS VSS sg13_lv_nmos w=2.25u l=0.13u
XOPB QB S VDD VDD sg13_lv_pmos w=5.7u l=0.13u

.ends lo_divider_latch

.subckt lo_divider_inv A Y VDD VSS wn=1u wp=2u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends lo_divider_inv

.subckt lo_divider_and2 A B Y VDD VSS

* NAND
* XPB and the output XP are 0.18 um long, because at 0.13 um their length mismatch moved the gap
* more than any threshold mismatch did.
* B sits at the top of the stack. When B falls it cuts off MID, so YB rises without
* charging it, and when A rises MID has to discharge first. Both widen the gap a little.
XNB YB B MID VSS sg13_lv_nmos w=3.3u l=0.13u $ wide so that YB falls quickly at the slow corners
XNA MID A VSS VSS sg13_lv_nmos w=3.3u l=0.13u
XPA YB A VDD VDD sg13_lv_pmos w=2.2u l=0.13u
XPB YB B VDD VDD sg13_lv_pmos w=4.2u l=0.18u $ ends the phase, and its width centres the gap

* OUTPUT INVERTER
* The rhigh in the pull-up slows the rising edge only, which sets the gap. Its wcs and bcs
* spread follows the slow_cold and slow_hot delays of the rest of the path, so keep it rhigh.
XN Y YB VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ one lo_driver input and the line to it
XP PULLUP YB VDD VDD sg13_lv_pmos w=3.4u l=0.18u $ with the buffer pMOS, sets the high time at the slow corners against typical
XR PULLUP Y VSS rhigh w=3.2u l=0.7u b=0 $ about 300 ohm at typical, wide for matching

.ends lo_divider_and2
