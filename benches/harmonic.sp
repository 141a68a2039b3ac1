helder-mixer response at the third and fifth LO harmonics
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
* The tone is at harmonic * f_lo + f_if, with the same available power in every run.
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param f_if=10e6 pav_dbm=-40 harmonic=1
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param t_start=25n if_periods=1
.param t_stop={t_start+if_periods/f_if+2/f_lo}
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam va={va}
.csparam t_start={t_start}
.csparam if_periods={if_periods}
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
* The transformer's Q is fitted at f_lo, so its loss at 3 and 5 f_lo is that model's.
VRF source 0 sin(0 {2*va} {harmonic*f_lo+f_if})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
* The step cap is half the conversion deck's, so the 5 f_lo tone gets 20 steps a period.
.options method=gear reltol=1e-3 klu
.tran 10p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.g0)

set harmonic = 1
foreach file first.txt third.txt fifth.txt
  alterparam harmonic=$harmonic
  reset
  run
  let port = v(port)
  let bbip = v(bbip)
  let bbin = v(bbin)
  let bbqp = v(bbqp)
  let bbqn = v(bbqn)
  let g0 = v(xdut.g0)
  wrdata $file port bbip bbin bbqp bbqn g0
  rusage time
  let next = $harmonic + 2
  set harmonic = "$&next"
end

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "va = $&va" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "if_periods = $&if_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
