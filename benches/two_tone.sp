helder-mixer out-of-band intermodulation, two tones above the LO
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
* 2 f_first - f_second falls on f_if, and f_if, f_first and f_second all fit the window in
* whole periods. The first run is the wanted tone alone at ref_dbm, the second the two tones
* at pav_dbm each.
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param f_if=10e6 f_first=80e6 f_second=150e6 pav_dbm=-10 ref_dbm=-40 two_tone=0
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param va_ref={sqrt(100*1e-3*10**(ref_dbm/10))}
.param t_start=50n if_periods=1
.param t_stop={t_start+if_periods/f_if+2/f_lo}
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam f_first={f_first}
.csparam f_second={f_second}
.csparam pav_dbm={pav_dbm}
.csparam ref_dbm={ref_dbm}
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
VWANTED source first sin(0 {2*va_ref*(1-two_tone)} {f_lo+f_if})
VFIRST first second sin(0 {2*va*two_tone} {f_lo+f_first})
VSECOND second 0 sin(0 {2*va*two_tone} {f_lo+f_second})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
* The settling is the desense deck's, since the two tones are blockers.
.options method=gear reltol=1e-3 klu
.tran 10p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.g0)

set two_tone = 0
foreach file wanted.txt tones.txt
  alterparam two_tone=$two_tone
  reset
  run
  let bbip = v(bbip)
  let bbin = v(bbin)
  let bbqp = v(bbqp)
  let bbqn = v(bbqn)
  let g0 = v(xdut.g0)
  wrdata $file bbip bbin bbqp bbqn g0
  rusage time
  set two_tone = 1
end

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "f_first = $&f_first" >> params.txt
echo "f_second = $&f_second" >> params.txt
echo "pav_dbm = $&pav_dbm" >> params.txt
echo "ref_dbm = $&ref_dbm" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "if_periods = $&if_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
