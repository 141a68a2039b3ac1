.subckt lo_divider VDD VSS CLKP CLKN PH0 PH90 PH180 PH270

* CLOCK INPUT
XCLKP CLKP CKB VDD VSS lo_divider_inv wn=1u wp=2u $ fanout about 3 into the pass-gate clocks
XCLKN CLKN CK VDD VSS lo_divider_inv wn=1u wp=2u $ same as XCLKP so CK and CKB cross together

* DIVIDE-BY-TWO LOOP
* Latch I is open while CK is high and takes Q-bar, latch Q is open while CK is low and takes I,
* so (I, Q) steps through (1,0), (1,1), (0,1), (0,0).
XLATCH_I QLB QL CK CKB IL ILB VDD VSS lo_divider_latch
XLATCH_Q IL ILB CKB CK QL QLB VDD VSS lo_divider_latch

* OUTPUT BUFFERS
* Inverting, so each phase sees two inverters after the storage node on both rails.
XBUF_I ILB I VDD VSS lo_divider_inv wn=1.2u wp=2.4u $ drives two NOR inputs
XBUF_IB IL IB VDD VSS lo_divider_inv wn=1.2u wp=2.4u
XBUF_Q QLB Q VDD VSS lo_divider_inv wn=1.2u wp=2.4u
XBUF_QB QL QB VDD VSS lo_divider_inv wn=1.2u wp=2.4u

* PHASE GATES
* The input that falls last goes to pin A, at the top of the pMOS stack, in every gate.
* PH90 and PH270 therefore list their inputs in reverse order.
XNOR_PH0 IB Q PH0 VDD VSS lo_divider_nor2
XNOR_PH90 QB IB PH90 VDD VSS lo_divider_nor2
XNOR_PH180 I QB PH180 VDD VSS lo_divider_nor2
XNOR_PH270 Q I PH270 VDD VSS lo_divider_nor2

.ends lo_divider

.subckt lo_divider_latch D DB CK CKB Q QB VDD VSS

* PASS GATES
XTN S CK D VSS sg13_lv_nmos w=0.9u l=0.13u $ writes S and SB in about 80 ps at slow_hot
XTP S CKB D VDD sg13_lv_pmos w=3u l=0.13u $ 3.3 times the nMOS so a rising write keeps pace with a falling one
XTNB SB CK DB VSS sg13_lv_nmos w=0.9u l=0.13u
XTPB SB CKB DB VDD sg13_lv_pmos w=3u l=0.13u

* KEEPER
XKN S SB VSS VSS sg13_lv_nmos w=0.3u l=0.4u $ long and narrow, overdriven by the pass gates
XKP S SB VDD VDD sg13_lv_pmos w=0.9u l=0.4u $ 1.5u or more stalls the write at slow_cold
XKNB SB S VSS VSS sg13_lv_nmos w=0.3u l=0.4u
XKPB SB S VDD VDD sg13_lv_pmos w=0.9u l=0.4u

* OUTPUT DRIVERS
XON Q SB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ drives the next latch and one buffer
XOP Q SB VDD VDD sg13_lv_pmos w=3u l=0.13u
XONB QB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XOPB QB S VDD VDD sg13_lv_pmos w=3u l=0.13u

.ends lo_divider_latch

.subckt lo_divider_inv A Y VDD VSS wn=1u wp=2u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends lo_divider_inv

.subckt lo_divider_nor2 A B Y VDD VSS

* NOR
XNA YB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load, only the first output inverter
XNB YB B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA MID A VDD VDD sg13_lv_pmos w=2u l=0.13u $ sets the rise-minus-fall delay, about 2 ps at fast_cold
XPB YB B MID VDD sg13_lv_pmos w=2u l=0.13u

* OUTPUT STAGE
* Two inverters keep the 25 fF load off the pMOS stack, whose delay spreads widely over the corners.
XOUT1 YB Z VDD VSS lo_divider_inv wn=0.6u wp=1.2u
XOUT2 Z Y VDD VSS lo_divider_inv wn=1.7u wp=3u $ nMOS a little strong to move the gap up at the fast corner

.ends lo_divider_nor2
