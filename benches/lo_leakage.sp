helder-mixer LO leakage at the 50 ohm port
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
* No RF. The port voltage is read over whole LO periods after the conversion deck's settling.
.param f_lo=1e9 high_range=1
.param tune_code={bank_code(f_lo)}
.param t_start=25n lo_periods=50
.param t_stop={t_start+lo_periods/f_lo+2/f_lo}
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
VRF source 0 0
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* This reltol replaces the 1e-4 of the sign-off header, which comes earlier in the deck.
.options method=gear reltol=1e-3 klu
.tran 10p {t_stop} {t_start-2/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(port) v(rfp) v(rfn) v(xdut.g0)
run
let port = v(port)
let rfp = v(rfp)
let rfn = v(rfn)
let g0 = v(xdut.g0)
wrdata leakage.txt port rfp rfn g0
rusage time

echo "f_lo = $&f_lo" > params.txt
echo "t_start = $&t_start" >> params.txt
echo "lo_periods = $&lo_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
