helder-mixer switch core alone, gates driven by the bench
.include circuits/bb_bias.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1.2e9
.param f_if=10e6 pav_dbm=-40
.param va={sqrt(100*1e-3*10**(pav_dbm/10))}
.param t_start=30n if_periods=1
.param t_stop={t_start+if_periods/f_if+2/f_lo}
.param edge_rise=44p edge_fall=40p r_drive=38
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

* Gate edges and driver resistance of the lo bench at each corner, 1.2 GHz, high range.
* The corners differ in supply, and the two slow ones in temperature.
if $&supply < 1.1
  if $temp < 0
    alterparam edge_rise=57p
    alterparam edge_fall=55p
    alterparam r_drive=48
  else
    alterparam edge_rise=62p
    alterparam edge_fall=58p
    alterparam r_drive=55
  end
end
if $&supply > 1.3
  alterparam edge_rise=32p
  alterparam edge_fall=29p
  alterparam r_drive=28
end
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
.endc
.end
