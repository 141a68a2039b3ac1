* BENCH PARTS

* 50 ohm port and 1:2 transformer, centre tap at VSS
* Each winding has Q = 20 at f_q. A secondary half has L1 of its own but carries half of a
* 4 L1 winding, so it gets omega 2 L1 / 20.
.subckt bench_port SOURCE PORT RFP RFN VSS l1=20n k=0.98 f_q=1e9
RSOURCE SOURCE PORT 50
LPRIMARY PORT primary {l1}
RPRIMARY primary VSS {2*3.14159265*f_q*l1/20}
LUPPER RFP upper {l1}
RUPPER upper VSS {2*3.14159265*f_q*2*l1/20}
LLOWER lower RFN {l1}
RLOWER VSS lower {2*3.14159265*f_q*2*l1/20}
KUPPER LPRIMARY LUPPER {k}
KLOWER LPRIMARY LLOWER {k}
KHALVES LUPPER LLOWER {k}
.ends bench_port

* complementary clock at 2 f_lo through 100 ohm
* duty is the CLKP high time at half swing, as a share of the clock period.
.subckt bench_clock CLKP CLKN VSS vhigh=1.2 f_clock=2e9 duty=0.5 edge=40p delay=50p
VTRUE true VSS pulse(0 {vhigh} {delay} {edge} {edge} {duty/f_clock-edge} {1/f_clock})
RTRUE true CLKP 100
VCOMPLEMENT complement VSS pulse({vhigh} 0 {delay} {edge} {edge} {duty/f_clock-edge} {1/f_clock})
RCOMPLEMENT complement CLKN 100
.ends bench_clock

* static pin through 1 kohm
.subckt bench_pin PIN VSS level=0
VLEVEL level VSS {level}
RLEVEL level PIN 1k
.ends bench_pin

* RF tuning code against f_lo
* The bank code that centres the passband, the same at every corner. The sizing sweep
* centres the passband with 0.870 pF GHz^2 / f^2 - 0.397 pF added to the bare core (typical,
* R_T 4.5 um), and the extracted bank adds 0.141 pF with every bit off and 0.1415 pF a step.
.func bank_code(f) {max(0, min(15, floor(6.148e18/(f*f) - 3.25)))}

* tuning pins from a code, each through 1 kohm
.subckt bench_tune TUNE0 TUNE1 TUNE2 TUNE3 VSS vhigh=1.2 code=0
XBIT0 TUNE0 VSS bench_pin level={vhigh*(floor(code)-2*floor(code/2))}
XBIT1 TUNE1 VSS bench_pin level={vhigh*(floor(code/2)-2*floor(code/4))}
XBIT2 TUNE2 VSS bench_pin level={vhigh*(floor(code/4)-2*floor(code/8))}
XBIT3 TUNE3 VSS bench_pin level={vhigh*(floor(code/8)-2*floor(code/16))}
.ends bench_tune

* next-stage load on each baseband node
.subckt bench_load BBIP BBIN BBQP BBQN VSS
CIP BBIP VSS 0.3p
CIN BBIN VSS 0.3p
CQP BBQP VSS 0.3p
CQN BBQN VSS 0.3p
.ends bench_load

* switch gate pulse through the driver resistance
* Each pulse is high for exactly a quarter period at half supply, so neighbours
* meet with no gap. The real LO path leaves a gap of 7 to 16 ps.
.subckt bench_phase GATE VSS vhigh=1.2 f_lo=1.2e9 delay=50p rise=44p fall=40p r_out=38
.param ramp_up={rise/0.8} ramp_down={fall/0.8}
VPULSE drive VSS pulse(0 {vhigh} {delay} {ramp_up} {ramp_down} {0.25/f_lo-(ramp_up+ramp_down)/2} {1/f_lo})
ROUT drive GATE {r_out}
.ends bench_phase
