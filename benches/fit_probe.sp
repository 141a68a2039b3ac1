helder-mixer model fit, switch resistance and VCM time constant
.include header.spice
.include cells.spice
.include common.sp

* SWITCH PROBE
* A copy of the core and bias at its operating point with G0 high. A small DC current
* through the bottom-plate switch gives its resistance.
XCORE_BP rfp_bp rfn_bp vdd 0 0 0 bbip_bp bbin_bp bbqp_bp bbqn_bp tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS_BP vdd 0 vdd bbip_bp bbin_bp bbqp_bp bbqn_bp vcm_bp bb_bias
IBP xcore_bp.an0 xcore_bp.ap0 dc 10u
RRFP_BP rfp_bp 0 1
RRFN_BP rfn_bp 0 1

* VCM PROBE
* Every gate high joins all path capacitors to the baseband nodes, as the running LO does
* over many periods, so the admittance at VCM at 100 kHz gives the capacitance that VCM
* charges after EN rises and the resistance it charges through.
XCORE_CM rfp_cm rfn_cm vdd vdd vdd vdd bbip_cm bbin_cm bbqp_cm bbqn_cm tune0 tune1 tune2 tune3 vdd 0 switch_core
XBIAS_CM vdd 0 vdd bbip_cm bbin_cm bbqp_cm bbqn_cm vcm_cm bb_bias
RRFP_CM rfp_cm 0 1
RRFN_CM rfn_cm 0 1
ICM 0 vcm_cm dc 0 ac 1

VDD vdd 0 {vdd}
XTUNE tune0 tune1 tune2 tune3 0 bench_tune vhigh={vdd} code=0

.control
set num_threads=1
op
let r_switch = (v(xcore_bp.ap0) - v(xcore_bp.an0)) / 10u
let vcm_share = v(vcm_cm) / v(vdd)
echo "r_switch = $&r_switch" > probe.txt
echo "vcm_share = $&vcm_share" >> probe.txt
ac lin 1 100k 100k
let admittance = 1 / v(vcm_cm)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * 100k)
echo "vcm_conductance = $&conductance" >> probe.txt
echo "vcm_capacitance = $&capacitance" >> probe.txt
.endc
.end
