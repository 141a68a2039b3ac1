bench port against its equations
.include benches/common.sp

* Two loads across RFP-RFN, so both the Thevenin voltage and impedance are pinned.
VLIGHT light 0 dc 0 ac 1
XLIGHT light port_light rfp_light rfn_light 0 bench_port l1=20n k=0.98 f_q=1e9
RLIGHT rfp_light rfn_light 400

VHEAVY heavy 0 dc 0 ac 1
XHEAVY heavy port_heavy rfp_heavy rfn_heavy 0 bench_port l1=25n k=0.95 f_q=0.8e9
RHEAVY rfp_heavy rfn_heavy 120

.ac lin 3 0.6e9 1.2e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let light = v(rfp_light) - v(rfn_light)
let heavy = v(rfp_heavy) - v(rfn_heavy)
let port_light = v(port_light)
let port_heavy = v(port_heavy)
wrdata bench_port_ac.txt light heavy port_light port_heavy
.endc
.end
