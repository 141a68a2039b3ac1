helder-mixer LO path alone, phases at the lo_driver outputs
.include circuits/helder_mixer.sp
.include benches/common.sp
.include build/extracted/switch_core_merged.spice

* CONDITIONS
.param f_lo=1.2e9 high_range=1 clk_duty=0.5
.param t_start=3n lo_periods=5
.param t_stop={t_start+lo_periods/f_lo+0.5/f_lo}
.csparam f_lo={f_lo}
.csparam t_start={t_start}
.csparam lo_periods={lo_periods}
.csparam supply={vdd}

* LO PATH
XDIVIDER vdd 0 clkp clkn ph0 ph90 ph180 ph270 lo_divider
XDRIVER0 vdd 0 ph0 hr drive0 lo_driver
XDRIVER90 vdd 0 ph90 hr drive90 lo_driver
XDRIVER180 vdd 0 ph180 hr drive180 lo_driver
XDRIVER270 vdd 0 ph270 hr drive270 lo_driver
VDD vdd 0 {vdd}
XCLOCK clkp clkn 0 bench_clock vhigh={vdd} f_clock={2*f_lo} duty={clk_duty}
XRANGE hr 0 bench_pin level={high_range*vdd}

* LINES BETWEEN THE BLOCKS
XLINES ph0 ph90 ph180 ph270 drive0 drive90 drive180 drive270 g0 g90 g180 g270 0 helder_mixer_lo_lines

* GATE LOAD
* The extracted core with its switches, RF and baseband held at VCM, so that each gate
* takes the charge of a real channel on both edges.
XCORE vcm vcm g0 g90 g180 g270 vcm vcm vcm vcm tune0 tune1 tune2 tune3 vdd 0 switch_core
VCM vcm 0 {0.2*vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={bank_code(f_lo)}

* DIVIDER STATE
.ic v(xdivider.il)=0 v(xdivider.ql)=0

.options method=gear reltol=1e-4 klu
.tran 2p {t_stop} {t_start-0.25/f_lo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive0) v(drive90) v(drive180) v(drive270) i(vdd) v(xdivider.i) v(xdivider.ib) v(xdivider.q) v(xdivider.qb)
run
let g0 = v(drive0)
let g90 = v(drive90)
let g180 = v(drive180)
let g270 = v(drive270)
let ivdd = i(vdd)
let lo_i = v(xdivider.i)
let lo_ib = v(xdivider.ib)
let lo_q = v(xdivider.q)
let lo_qb = v(xdivider.qb)
wrdata lo.txt g0 g90 g180 g270 ivdd lo_i lo_ib lo_q lo_qb
rusage time

echo "f_lo = $&f_lo" > params.txt
echo "t_start = $&t_start" >> params.txt
echo "lo_periods = $&lo_periods" >> params.txt
echo "vdd = $&supply" >> params.txt
.endc
.end
