helder-mixer switch core alone, gates driven by the bench
.include circuits/bb_bias.sp
.include benches/common.sp
.include benches/gate_edges.sp

* CONDITIONS
.param f_lo=1.2e9
.param f_if=10e6 pav_dbm=-40
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param t_start=30n if_periods=1
.param t_stop={t_start+if_periods/f_if+2/f_lo}
.param edge_rise=1p edge_fall=1p r_drive=1  $ set from the gate-edge table below
.csparam f_lo={f_lo}
.csparam f_if={f_if}
.csparam va={va}
.csparam t_start={t_start}
.csparam if_periods={if_periods}
.csparam supply={vdd}

* CORE AND BIAS
XDUT rfp rfn g0 g90 g180 g270 bbip bbin bbqp bbqn tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS vdd 0 en bbip bbin bbqp bbqn vcm bb_bias
VDD vdd 0 {vdd}
XENABLE en 0 bench_pin level={vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={bank_code(f_lo)}
XLOAD bbip bbin bbqp bbqn 0 bench_load

* GATE PHASES
XPHASE0 g0 0 bench_phase vhigh={vdd} f_lo={f_lo} delay=50p rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE90 g90 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.25/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE180 g180 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.5/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}
XPHASE270 g270 0 bench_phase vhigh={vdd} f_lo={f_lo} delay={50p+0.75/f_lo} rise={edge_rise} fall={edge_fall} r_out={r_drive}

* PORT
VRF source 0 sin(0 {2*va} {f_lo+f_if})
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

.options method=gear reltol=1e-4 klu
.tran 10p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GATE EDGES
* The lo bench's edges and drive resistance at each sign-off corner, 1.2 GHz, high range, are
* picked by the supply and, at 1.08 V, by the temperature. A corner at any other supply stops the
* run with no figures, since no class holds its edges.
let matched = 0
if abs($&supply - 1.2) < 0.005
  let matched = 1
  let edge_rise_used = edges_typical_rise
  let edge_fall_used = edges_typical_fall
  let r_drive_used = edges_typical_drive
end
if abs($&supply - 1.08) < 0.005
  let matched = 1
  if $temp < 20
    let edge_rise_used = edges_slow_cold_rise
    let edge_fall_used = edges_slow_cold_fall
    let r_drive_used = edges_slow_cold_drive
  else
    let edge_rise_used = edges_slow_hot_rise
    let edge_fall_used = edges_slow_hot_fall
    let r_drive_used = edges_slow_hot_drive
  end
end
if abs($&supply - 1.32) < 0.005
  let matched = 1
  let edge_rise_used = edges_fast_cold_rise
  let edge_fall_used = edges_fast_cold_fall
  let r_drive_used = edges_fast_cold_drive
end
if matched = 0
  echo "error: no gate-edge class for a supply of $&supply V"
  quit 1
end
alterparam edge_rise=$&edge_rise_used
alterparam edge_fall=$&edge_fall_used
alterparam r_drive=$&r_drive_used
reset

save v(port) v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.ap0) v(xdut.an0) v(g0)
run
let port = v(port)
let rfp = v(rfp)
let rfn = v(rfn)
let ap0 = v(xdut.ap0)
let an0 = v(xdut.an0)
let bbip = v(bbip)
let bbin = v(bbin)
let bbqp = v(bbqp)
let bbqn = v(bbqn)
let g0 = v(g0)
wrdata upper.txt port rfp rfn ap0 an0 bbip bbin bbqp bbqn g0
rusage time

echo "f_lo = $&f_lo" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "va = $&va" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "if_periods = $&if_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
echo "edge_rise = $&edge_rise_used" >> params.txt
echo "edge_fall = $&edge_fall_used" >> params.txt
echo "r_drive = $&r_drive_used" >> params.txt
.endc
.end
