helder-mixer baseband bias, VCM over VDD after power-up
.include benches/common.sp

* CONDITIONS
* The VCM node settles with about 77 ns (7.7 kohm on 10 pF), so 1 us leaves it
* within a few parts per million of its final value.
.param t_ramp=20n t_stop=1u

* BIAS
XDUT vdd 0 en bbip bbin bbqp bbqn vcm bb_bias
VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
VEN en 0 pwl(0 0 {t_ramp} {vdd})
XLOAD bbip bbin bbqp bbqn 0 bench_load

.options method=gear reltol=1e-4
.tran 1n {t_stop}

.control
set num_threads=1
save v(vcm) v(vdd)
run
meas tran vcm_end find v(vcm) at=1u
meas tran vdd_end find v(vdd) at=1u
let ratio = vcm_end / vdd_end
echo "vcm_ratio = $&ratio"
rusage time
.endc
.end
