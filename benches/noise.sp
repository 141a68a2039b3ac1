helder-mixer noise figure estimate from the LTI equivalent
.include benches/common.sp

* CONDITIONS
.param f_lo=1e9 high_range=1
.param r_switch=10 r_readout=10 r_termination=1.8k c_rf=1p
.param r_shunt={4.3*(r_switch+200/(1+4*200*2*3.14159265*f_lo*c_rf/2))}
* The range pin sets only the LO drivers, which the LTI equivalent leaves out.
.param range={high_range}
.csparam f_lo={f_lo}

* ELEMENT PROBES
* Copies of the core and bias sit at their operating point with static gates. Small DC
* currents through the bottom-plate switch (G0 high), a readout switch (G180 high) and a
* termination give their resistance, and the core with every gate low gives the RF-node
* capacitance at f_lo. The probes reach inner nodes by their hierarchical names.
XCORE_BP rfp_bp rfn_bp vdd 0 0 0 bbip_bp bbin_bp bbqp_bp bbqn_bp tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS_BP vdd 0 vdd bbip_bp bbin_bp bbqp_bp bbqn_bp vcm_bp bb_bias
IBP xcore_bp.an0 xcore_bp.ap0 dc 10u

XCORE_RO rfp_ro rfn_ro 0 0 vdd 0 bbip_ro bbin_ro bbqp_ro bbqn_ro tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS_RO vdd 0 vdd bbip_ro bbin_ro bbqp_ro bbqn_ro vcm_ro bb_bias
IRO bbin_ro xcore_ro.ap0 dc 10u

XCORE_OFF rfp_off rfn_off 0 0 0 0 bbip_off bbin_off bbqp_off bbqn_off tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS_OFF vdd 0 vdd bbip_off bbin_off bbqp_off bbqn_off vcm_off bb_bias
VOFF_P rfp_off 0 dc 0 ac 0.5
VOFF_N rfn_off 0 dc 0 ac -0.5
IRT 0 bbip_off dc 10u

VDD vdd 0 {vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code={bank_code(f_lo)}

* LTI EQUIVALENT
* First reference document, Section IV: the harmonic shunt resistance across the RF nodes,
* the switch in series, and the baseband terminations up-converted by power balance
* (R_T / 3.24 differential). Every resistor here is noisy, and the shunt stands for the
* source noise folded from the LO harmonics.
VRF source 0 dc 0 ac 1
XPORT source port rfp rfn 0 bench_port f_q={f_lo}
CRFP rfp 0 {c_rf}
CRFN rfn 0 {c_rf}
RSHUNT rfp rfn {r_shunt}
RSWITCH rfp bottom_p {r_switch/2}
RSWITCHN rfn bottom_n {r_switch/2}
RREADOUT bottom_p load_p {r_readout/3.24/2}
RREADOUTN bottom_n load_n {r_readout/3.24/2}
RLOAD load_p load_n {r_termination/3.24}

.control
set num_threads=1

* element values at this corner
op
let r_switch_value = (v(xcore_bp.ap0) - v(xcore_bp.an0)) / 10u
let r_readout_value = (v(xcore_ro.ap0) - v(bbin_ro)) / 10u
let r_termination_value = (v(bbip_off) - v(vcm_off)) / 10u
set r_switch_value = "$&r_switch_value"
set r_readout_value = "$&r_readout_value"
set r_termination_value = "$&r_termination_value"
ac lin 1 $&f_lo $&f_lo
let y_off = (-i(voff_p)) / (v(rfp_off) - v(rfn_off))
let c_rf_value = 2 * imag(y_off) / (2 * 3.14159265 * $&f_lo)
set c_rf_value = "$&c_rf_value"
echo "r_switch_ohm = $r_switch_value"
echo "r_readout_ohm = $r_readout_value"
echo "r_termination_ohm = $r_termination_value"
echo "c_rf_f = $c_rf_value"

alterparam r_switch=$r_switch_value
alterparam r_readout=$r_readout_value
alterparam r_termination=$r_termination_value
alterparam c_rf=$c_rf_value
reset

noise v(load_p, load_n) vrf lin 1 $&f_lo $&f_lo
setplot noise1

* noise factor against a 290 K source, with the source resistor at the corner's temperature
let source_density = 4 * 1.380649e-23 * (273.15 + $temp) * 50
let reference_density = 4 * 1.380649e-23 * 290 * 50
let noise_factor = 1 + (inoise_spectrum^2 - source_density) / reference_density
let nf = 10 * log10(noise_factor)
echo "nf_db = $&nf"
.endc
.end
