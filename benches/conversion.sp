helder-mixer conversion gain, both sidebands
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param f_if=10e6 pav_dbm=-40 side=1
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
* The tone is at f_lo + side * f_if, so side = -1 gives the lower sideband.
VRF source 0 sin(0 {2*va} {f_lo+side*f_if})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* SIZING
* Ideal capacitance at each RF pin, zero but in the bank sizing sweep (make sizing-sweep).
.param c_added=0
CADDEDP rfp 0 {c_added}
CADDEDN rfn 0 {c_added}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
* 25 ns of settling and a 20p step cap read every figure within 0.01 dB of 30 ns and 10p
* (0.6 GHz at typical and slow_cold, 1.2 GHz at slow_hot). 20 ns moved the sideband by
* 0.03 dB, and a 50p cap moved rf_db and cap_db by 0.06 dB.
* KLU prints the figures of Sparse to the last digit for about a tenth less CPU.
.options method=gear reltol=1e-3 klu
.tran 20p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xcore.ap0) v(xdut.xcore.an0) v(xdut.g0)

set side = 1
foreach file upper.txt lower.txt
  alterparam side=$side
  reset
  run
  let port = v(port)
  let rfp = v(rfp)
  let rfn = v(rfn)
  let ap0 = v(xdut.xcore.ap0)
  let an0 = v(xdut.xcore.an0)
  let bbip = v(bbip)
  let bbin = v(bbin)
  let bbqp = v(bbqp)
  let bbqn = v(bbqn)
  let g0 = v(xdut.g0)
  wrdata $file port rfp rfn ap0 an0 bbip bbin bbqp bbqn g0
  rusage time
  set side = -1
end

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "va = $&va" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "if_periods = $&if_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
