helder-mixer tuning bank under a CW blocker
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1e9 high_range=1 blocker_dbm=-5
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
.csparam code={tune_code}
.csparam blocker={blocker_dbm}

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
.options method=gear reltol=1e-3
.tran 10p {t_stop} {t_start-t_margin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bbip) v(bbin) v(xdut.xcore.ap0) v(xdut.xcore.an0) v(xdut.g0) v(rfp) v(rfn)
save v(tune0) v(tune1) v(tune2) v(tune3)
save v(xdut.xcore.kp0i) v(xdut.xcore.kp1i) v(xdut.xcore.kp2i) v(xdut.xcore.kp3i)
save v(xdut.xcore.kn0i) v(xdut.xcore.kn1i) v(xdut.xcore.kn2i) v(xdut.xcore.kn3i)
save v(xdut.xcore.kp0q) v(xdut.xcore.kp1q) v(xdut.xcore.kp2q) v(xdut.xcore.kp3q)
save v(xdut.xcore.kn0q) v(xdut.xcore.kn1q) v(xdut.xcore.kn2q) v(xdut.xcore.kn3q)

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
  let rfp = v(rfp)
  let rfn = v(rfn)
  let tune0 = v(tune0)
  let tune1 = v(tune1)
  let tune2 = v(tune2)
  let tune3 = v(tune3)
  let kp0i = v(xdut.xcore.kp0i)
  let kp1i = v(xdut.xcore.kp1i)
  let kp2i = v(xdut.xcore.kp2i)
  let kp3i = v(xdut.xcore.kp3i)
  let kn0i = v(xdut.xcore.kn0i)
  let kn1i = v(xdut.xcore.kn1i)
  let kn2i = v(xdut.xcore.kn2i)
  let kn3i = v(xdut.xcore.kn3i)
  let kp0q = v(xdut.xcore.kp0q)
  let kp1q = v(xdut.xcore.kp1q)
  let kp2q = v(xdut.xcore.kp2q)
  let kp3q = v(xdut.xcore.kp3q)
  let kn0q = v(xdut.xcore.kn0q)
  let kn1q = v(xdut.xcore.kn1q)
  let kn2q = v(xdut.xcore.kn2q)
  let kn3q = v(xdut.xcore.kn3q)
  wrdata $file bbip bbin ap0 an0 g0 rfp rfn tune0 tune1 tune2 tune3 kp0i kp1i kp2i kp3i kn0i kn1i kn2i kn3i kp0q kp1q kp2q kp3q kn0q kn1q kn2q kn3q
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
echo "tune_code = $&code" >> params.txt
echo "blocker_dbm = $&blocker" >> params.txt
.endc
.end
