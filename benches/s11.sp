helder-mixer S11 at f_lo, two tone phases
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param pav_dbm=-40 tone_phase=0
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
* Ten LO periods read the S11 of twenty to within 0.001 dB (0.6 GHz, typical) for about
* four fifths of the CPU.
.param t_start=40n lo_periods=10
.param t_stop={t_start+lo_periods/f_lo+1/f_lo}
.csparam f_lo={f_lo}
.csparam t_start={t_start}
.csparam lo_periods={lo_periods}
.csparam supply={vdd}

* MACRO
XDUT vdd 0 clkp clkn rfp rfn hr en tune0 tune1 tune2 tune3 bbip bbin bbqp bbqn vcm helder_mixer
VDD vdd 0 {vdd}
XCLOCK clkp clkn 0 bench_clock vhigh={vdd} f_clock={2*f_lo}
XRANGE hr 0 bench_pin level={high_range*vdd}
XENABLE en 0 bench_pin level={vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={tune_code}
XLOAD bbip bbin bbqp bbqn 0 bench_load

* PORT
* The tone sits exactly on the LO, so Z_in depends on its phase against the LO.
VRF source 0 sin(0 {2*va} {f_lo} 0 0 {tone_phase})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* SIZING
* Ideal capacitance at each RF pin, zero but in the bank sizing sweep (make sizing-sweep).
.param c_added=0
CADDEDP rfp 0 {c_added}
CADDEDN rfn 0 {c_added}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
* S11 moved by 0.08 dB at 1e-3, so the deck stops at 3e-4.
.options method=gear reltol=3e-4 klu
.tran 10p {t_stop} {t_start-1/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(port) v(xdut.g0)

set phase = 0
foreach file phase0.txt phase90.txt
  alterparam tone_phase=$phase
  reset
  run
  let source = v(source)
  let port = v(port)
  let g0 = v(xdut.g0)
  wrdata $file source port g0
  rusage time
  set phase = 90
end

echo "f_lo = $&f_lo" > params.txt
echo "r_port = 50" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "lo_periods = $&lo_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
