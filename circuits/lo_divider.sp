.subckt lo_divider VDD VSS CLKP CLKN PH0 PH90 PH180 PH270

* CLOCK INPUT
XCLKP CLKP CKB VDD VSS lo_divider_inv wn=1u wp=2u
XCLKN CLKN CK VDD VSS lo_divider_inv wn=1u wp=2u

* DIVIDE-BY-TWO LOOP
XLATCH_I QLB QL CK CKB IL ILB VDD VSS lo_divider_latch
XLATCH_Q IL ILB CKB CK QL QLB VDD VSS lo_divider_latch

* OUTPUT BUFFERS
XBUF_I ILB I VDD VSS lo_divider_inv wn=1u wp=2u
XBUF_IB IL IB VDD VSS lo_divider_inv wn=1u wp=2u
XBUF_Q QLB Q VDD VSS lo_divider_inv wn=1u wp=2u
XBUF_QB QL QB VDD VSS lo_divider_inv wn=1u wp=2u

* PHASE GATES
XNOR_PH0 Q IB PH0 VDD VSS lo_divider_nor2
XNOR_PH90 IB QB PH90 VDD VSS lo_divider_nor2
XNOR_PH180 QB I PH180 VDD VSS lo_divider_nor2
XNOR_PH270 I Q PH270 VDD VSS lo_divider_nor2

.ends lo_divider

.subckt lo_divider_latch D DB CK CKB Q QB VDD VSS

* PASS GATES
XTN S CK D VSS sg13_lv_nmos w=0.6u l=0.13u
XTP S CKB D VDD sg13_lv_pmos w=0.9u l=0.13u
XTNB SB CK DB VSS sg13_lv_nmos w=0.6u l=0.13u
XTPB SB CKB DB VDD sg13_lv_pmos w=0.9u l=0.13u

* KEEPER
XKN S SB VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XKP S SB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XKNB SB S VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XKPB SB S VDD VDD sg13_lv_pmos w=0.3u l=0.3u

* OUTPUT DRIVERS
XON Q SB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOP Q SB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XONB QB S VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOPB QB S VDD VDD sg13_lv_pmos w=1.6u l=0.13u

.ends lo_divider_latch

.subckt lo_divider_inv A Y VDD VSS wn=1u wp=2u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends lo_divider_inv

.subckt lo_divider_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA MID A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XPB Y B MID VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends lo_divider_nor2
