helder-mixer desensitization by a CW blocker
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1e9 high_range=1 blocker_dbm=-15
.param tune_code={bank_code(f_lo)}
.param f_if=10e6 f_offset=80e6 pav_dbm=-40 blocker_on=0
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param vb={sqrt(100*1e-3*10**(blocker_dbm/10))}
* The measurement averages over 25 ns (whole periods of the LO and of the blocker's offset),
* so the record reaches 13 ns beyond the window on both sides.
.param t_start=50n if_periods=1 t_margin=13n
.param t_stop={t_start+if_periods/f_if+t_margin}
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam f_offset={f_offset}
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
VRF source blocker sin(0 {2*va} {f_lo+f_if})
VBLOCKER blocker 0 sin(0 {2*vb*blocker_on} {f_lo+f_offset})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
.options method=gear reltol=1e-3 klu
.tran 10p {t_stop} {t_start-t_margin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin) v(xdut.xcore.ap0) v(xdut.xcore.an0) v(xdut.g0)

set blocker = 0
foreach file clean.txt blocked.txt
  alterparam blocker_on=$blocker
  reset
  run
  let bbip = v(bbip)
  let bbin = v(bbin)
  let ap0 = v(xdut.xcore.ap0)
  let an0 = v(xdut.xcore.an0)
  let g0 = v(xdut.g0)
  wrdata $file bbip bbin ap0 an0 g0
  rusage time
  set blocker = 1
end

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "f_offset = $&f_offset" >> params.txt
echo "va = $&va" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "if_periods = $&if_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
