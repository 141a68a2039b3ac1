helder-mixer LO phases at the switch gates and supply power
.include circuits/helder_mixer.sp
.include benches/common.sp

* CONDITIONS
.param f_lo=1.2e9 high_range=1 clk_duty=0.5
.param tune_code={bank_code(f_lo)}
* The phases repeat to within 0.005 ps from about 2 ns after the start, so 3 ns of
* settling and five periods give the figures of 6 ns and ten at half the CPU.
.param t_start=3n lo_periods=5
.param t_stop={t_start+lo_periods/f_lo+0.5/f_lo}
.csparam f_lo={f_lo}
.csparam t_start={t_start}
.csparam lo_periods={lo_periods}
.csparam supply={vdd}

* MACRO
XDUT vdd 0 clkp clkn rfp rfn hr en tune0 tune1 tune2 tune3 bbip bbin bbqp bbqn vcm helder_mixer
VDD vdd 0 {vdd}
XCLOCK clkp clkn 0 bench_clock vhigh={vdd} f_clock={2*f_lo} duty={clk_duty}
XRANGE hr 0 bench_pin level={high_range*vdd}
XENABLE en 0 bench_pin level={vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={tune_code}
XLOAD bbip bbin bbqp bbqn 0 bench_load

* PORT WITH NO SIGNAL
VRF source 0 0
XPORT source port rfp rfn 0 bench_port f_q={f_lo}

* DIVIDER STATE
* The latch outputs are set rather than the storage nodes, because the extracted divider is
* flat and keeps only the names of its own top-level nets.
.ic v(xdut.xdivider.il)=0 v(xdut.xdivider.ql)=0

* The 2p step cap, not reltol, sets the time points. A 3p cap moves the edges by 0.16 ps.
.options method=gear reltol=1e-4 klu
.tran 2p {t_stop} {t_start-0.25/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270) i(vdd) v(xdut.xdivider.i) v(xdut.xdivider.ib) v(xdut.xdivider.q) v(xdut.xdivider.qb)
run
let g0 = v(xdut.g0)
let g90 = v(xdut.g90)
let g180 = v(xdut.g180)
let g270 = v(xdut.g270)
let ivdd = i(vdd)
let lo_i = v(xdut.xdivider.i)
let lo_ib = v(xdut.xdivider.ib)
let lo_q = v(xdut.xdivider.q)
let lo_qb = v(xdut.xdivider.qb)
wrdata lo.txt g0 g90 g180 g270 ivdd lo_i lo_ib lo_q lo_qb
rusage time

echo "f_lo = $&f_lo" > params.txt
echo "t_start = $&t_start" >> params.txt
echo "lo_periods = $&lo_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
