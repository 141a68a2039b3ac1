helder-mixer tuning code stepped while the LO runs
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
* The code steps from the f_lo code to the next code up (down from 15), then to 0 and back.
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param code_next={tune_code < 15 ? tune_code+1 : tune_code-1}
.param code_low=0
.param f_if=10e6 pav_dbm=-40
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
* A dwell holds the settling (21 ns at most in make bank-cases, slow_cold, extracted core), then
* the IF period that sets the final amplitude, which ends two LO periods before the next step.
.param t_first=140n t_dwell=160n t_edge=100p
.param t_stop={t_first+3*t_dwell+2/f_lo}
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam va={va}
.csparam supply={vdd}
.csparam code={tune_code}
.csparam code_next={code_next}
.csparam code_low={code_low}
.csparam t_first={t_first}
.csparam t_dwell={t_dwell}

* MACRO
XDUT vdd 0 clkp clkn rfp rfn hr en tune0 tune1 tune2 tune3 bbip bbin bbqp bbqn vcm helder_mixer
VDD vdd 0 {vdd}
XCLOCK clkp clkn 0 bench_clock vhigh={vdd} f_clock={2*f_lo}
XRANGE hr 0 bench_pin level={high_range*vdd}
XENABLE en 0 bench_pin level={vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune_steps vhigh={vdd} first={tune_code} second={code_next}
+ third={code_low} t_first={t_first} t_dwell={t_dwell} edge={t_edge}
XLOAD bbip bbin bbqp bbqn 0 bench_load

* CODE STEPS
* Each pin follows the code through 1 kohm, as bench_tune does for a static code.
.subckt bench_tune_steps TUNE0 TUNE1 TUNE2 TUNE3 VSS vhigh=1.2 first=0 second=0 third=0
+ t_first=140n t_dwell=160n edge=100p
XBIT0 TUNE0 VSS bench_tune_pin vhigh={vhigh} weight=1 first={first} second={second} third={third}
+ t_first={t_first} t_dwell={t_dwell} edge={edge}
XBIT1 TUNE1 VSS bench_tune_pin vhigh={vhigh} weight=2 first={first} second={second} third={third}
+ t_first={t_first} t_dwell={t_dwell} edge={edge}
XBIT2 TUNE2 VSS bench_tune_pin vhigh={vhigh} weight=4 first={first} second={second} third={third}
+ t_first={t_first} t_dwell={t_dwell} edge={edge}
XBIT3 TUNE3 VSS bench_tune_pin vhigh={vhigh} weight=8 first={first} second={second} third={third}
+ t_first={t_first} t_dwell={t_dwell} edge={edge}
.ends bench_tune_steps

.subckt bench_tune_pin PIN VSS vhigh=1.2 weight=1 first=0 second=0 third=0 t_first=140n t_dwell=160n edge=100p
.param a={vhigh*(floor(first/weight)-2*floor(first/(2*weight)))}
.param b={vhigh*(floor(second/weight)-2*floor(second/(2*weight)))}
.param c={vhigh*(floor(third/weight)-2*floor(third/(2*weight)))}
.param t2={t_first+t_dwell} t3={t_first+2*t_dwell}
VLEVEL level VSS pwl(0 {a} {t_first} {a} {t_first+edge} {b} {t2} {b} {t2+edge} {c} {t3} {c} {t3+edge} {a})
RLEVEL level PIN 1k
.ends bench_tune_pin

* PORT
VRF source 0 sin(0 {2*va} {f_lo+f_if})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
.options method=gear reltol=1e-3
.tran 10p {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
save v(tune0) v(tune1) v(tune2) v(tune3) v(xdut.xcore.kp0i) v(xdut.xcore.kp2i)
run
let bbip = v(bbip)
let bbin = v(bbin)
let bbqp = v(bbqp)
let bbqn = v(bbqn)
let g0 = v(xdut.g0)
let g90 = v(xdut.g90)
let g180 = v(xdut.g180)
let g270 = v(xdut.g270)
let tune0 = v(tune0)
let tune1 = v(tune1)
let tune2 = v(tune2)
let tune3 = v(tune3)
let kp0i = v(xdut.xcore.kp0i)
let kp2i = v(xdut.xcore.kp2i)
wrdata steps.txt bbip bbin bbqp bbqn g0 g90 g180 g270 tune0 tune1 tune2 tune3 kp0i kp2i
rusage time

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "va = $&va" >> params.txt
echo "vdd = $&supply" >> params.txt
echo "tune_code = $&code" >> params.txt
echo "code_next = $&code_next" >> params.txt
echo "code_low = $&code_low" >> params.txt
echo "t_first = $&t_first" >> params.txt
echo "t_dwell = $&t_dwell" >> params.txt
.endc
.end
