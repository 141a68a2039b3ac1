helder-mixer model fit, switch core and bb_bias alone, gates driven by the bench
.include header.spice
.include cells.spice
.include conditions.spice
.include common.sp

* CONDITIONS
* conditions.spice, written by measure/fit.py for the corner, sets f_lo, high_range, the
* gate edges and drive resistance of the lo bench in that range, and how many IF offsets to run.
.param f_if=10e6 pav_dbm=-40 if_periods=1
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param t_start=30n
.param t_stop={t_start+if_periods/f_if+2/f_lo}
.param tune_code={bank_code(f_lo)}
.csparam f_lo={f_lo}
.csparam va={va}
.csparam t_start={t_start}
.csparam supply={vdd}
.csparam tune_code={tune_code}
.csparam offsets={offsets}

* CORE AND BIAS
XDUT rfp rfn g0 g90 g180 g270 bbip bbin bbqp bbqn tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS vdd 0 en bbip bbin bbqp bbqn vcm bb_bias
VDD vdd 0 {vdd}
XENABLE en 0 bench_pin level={vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={tune_code}
XLOAD bbip bbin bbqp bbqn 0 bench_load

* GATE PHASES
XPHASE0 g0 0 bench_phase vhigh={vdd} f_lo={f_lo} delay=50p rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE90 g90 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.25/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE180 g180 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.5/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE270 g270 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.75/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}

* PORT
* The sense sources give the current into each RF pin.
VRF source 0 sin(0 {2*va} {f_lo+f_if})
XPORT source port rfp_port rfn_port 0 bench_port f_q={f_lo}
VSENSEP rfp_port rfp 0
VSENSEN rfn_port rfn 0

.options method=gear reltol=1e-3 klu
.tran 10p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(rfp) v(rfn) i(vsensep) i(vsensen) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.ap0) v(xdut.an0) v(g0)

* Two IF offsets give the baseband pole and the slope of the input impedance.
run
let port = v(port)
let rfp = v(rfp)
let rfn = v(rfn)
let ip = i(vsensep)
let in = i(vsensen)
let ap0 = v(xdut.ap0)
let an0 = v(xdut.an0)
let bbip = v(bbip)
let bbin = v(bbin)
let bbqp = v(bbqp)
let bbqn = v(bbqn)
let g0 = v(g0)
wrdata if10.txt port rfp rfn ip in ap0 an0 bbip bbin bbqp bbqn g0
rusage time

* The stacking ratio alone needs only the first.
if $&offsets > 1
  alterparam f_if=40e6
  alterparam if_periods=2
  reset
  run
  let port = v(port)
  let rfp = v(rfp)
  let rfn = v(rfn)
  let ip = i(vsensep)
  let in = i(vsensen)
  let ap0 = v(xdut.ap0)
  let an0 = v(xdut.an0)
  let bbip = v(bbip)
  let bbin = v(bbin)
  let bbqp = v(bbqp)
  let bbqn = v(bbqn)
  let g0 = v(g0)
  wrdata if40.txt port rfp rfn ip in ap0 an0 bbip bbin bbqp bbqn g0
  rusage time
end

echo "f_lo = $&f_lo" > params.txt
echo "va = $&va" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "vdd = $&supply" >> params.txt
echo "tune_code = $&tune_code" >> params.txt
.endc
.end
