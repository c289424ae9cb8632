# the configuration as it stood when the recorded cases ran
include = "signoff/lavco.limits.toml"

[library]
cells = ["lavco_core", "lavco_coils", "lavco_buffer", "lavco_div2"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "startup_ln"
deck = "benches/startup_ln.sp"
post = "python3 -m lavco.measure startup"

[[bench]]
name = "startup_lp"
deck = "benches/startup_lp.sp"
post = "python3 -m lavco.measure startup"

[[bench]]
name = "tune"
deck = "benches/tune.sp"
post = "python3 -m lavco.measure tune"

[[bench]]
name = "stress"
command = "python3 benches/stress.py"
cell = ["lavco_core", "lavco_coils", "lavco_buffer", "lavco_div2"]

[[bench]]
name = "pushing"
deck = "benches/pushing.sp"
post = "python3 -m lavco.measure pushing"

[[fault]]
patch = "tests/faults/trim_to_ground.patch"
fails = "spec:function_typical"

# the reference that feeds iref runs from the same supply, so the pin must leave it headroom
[[spec]]
name = "iref_pin_ln"
figure = "startup_ln.iref_v"
max = 0.8
unit = "V"
about = "iref pin voltage, low-noise mode, leaves 0.28 V for a PMOS source on 1.08 V"

[[spec]]
name = "iref_pin_lp"
figure = "startup_lp.iref_v"
max = 0.8
unit = "V"
about = "iref pin voltage, low-power mode, leaves 0.28 V for a PMOS source on 1.08 V"
