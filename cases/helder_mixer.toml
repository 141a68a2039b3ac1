include = "signoff/helder_mixer.limits.toml"

# BLOCKS
[library]
cells = ["lo_divider", "lo_driver", "switch_core", "bb_bias"]
schematic = "circuits/{cell}.sp"

# Every block is simulated as extracted (capacitance only, fingers merged).
layout = "build/gds/{cell}.gds"
extracted = "build/extracted/{cell}_merged.spice"

[spice]
options = "reltol=1e-4"

# TUNING BANK CASES
[[bench]]
name = "bank_blocker"
deck = "benches/bank_blocker.sp"
post = "python3 -m measure.bank blocker"

[[bench]]
name = "bank_stepping"
deck = "benches/bank_stepping.sp"
post = "python3 -m measure.bank stepping"

# ROWS
[[spec]]
name = "bank_off_reverse"
figure = "bank_blocker.off_plate_min_mv"
min = -50
unit = "mV"
about = "Lowest plate voltage of an off bank bit under a -5 dBm blocker at f_lo + 80 MHz, 1.0 GHz LO, bank at its 1.0 GHz code"

[[spec]]
name = "bank_step_lo_order"
figure = "bank_stepping.lo_order_errors"
max = 0
about = "Phases keep their order while the tuning code steps, 1.0 GHz LO, high range"

# A lost LO state moves every phase by a quarter period, so an eighth is the bound.
[[spec]]
name = "bank_step_lo_shift"
figure = "bank_stepping.lo_shift_ps"
max = 125
unit = "ps"
about = "Shift of the PH0 edges against the clock after each code step, 1.0 GHz LO, high range"
