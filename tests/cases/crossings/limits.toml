# the limits as they stood when the recorded cases ran
# LAVCO specification limits. Locked: the project includes an equal copy and never edits it.
# Benches, cells and paths live in signoff/lavco.toml, which includes this file.

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "LAVCO is an analog hard block with no timing arcs; its rows judge the transistors and the phase-noise model"

# corners: supply 1.08 to 1.32 V, temperature -40 to 105 C
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

# tuning
[[spec]]
name = "tune_low"
figure = "tune.f_low_ghz"
max = 2.36
unit = "GHz"
about = "Lowest band reaches 2.36 GHz"

[[spec]]
name = "tune_high"
figure = "tune.f_high_ghz"
min = 2.52
unit = "GHz"
about = "Highest band reaches 2.52 GHz"

[[spec]]
name = "tune_overlap"
figure = "tune.overlap_mhz"
min = 0
unit = "MHz"
about = "Smallest overlap of adjacent bands"

# start-up from enable
[[spec]]
name = "startup_ln"
figure = "startup_ln.t90_ns"
max = 100
unit = "ns"
about = "Enable to 90% of final amplitude, low-noise mode"

[[spec]]
name = "startup_lp"
figure = "startup_lp.t90_ns"
max = 100
unit = "ns"
about = "Enable to 90% of final amplitude, low-power mode"

[[spec]]
name = "startup_ln_mismatch"
figure = "startup_ln.t90_ns"
max = 100
unit = "ns"
samples = 5
about = "Start-up, low-noise mode, fixed-seed mismatch"

[[spec]]
name = "startup_lp_mismatch"
figure = "startup_lp.t90_ns"
max = 100
unit = "ns"
samples = 5
about = "Start-up, low-power mode, fixed-seed mismatch"

# device stress
[[spec]]
name = "stress_lv"
figure = "stress.lv_max_v"
max = 1.32
unit = "V"
corners = ["fast_hot"]
reason = "the specification sets device stress at the fast corner, hot, at 1.32 V"
about = "Largest voltage across any sg13_lv terminal pair"

[[spec]]
name = "stress_hv"
figure = "stress.hv_max_v"
max = 3.6
unit = "V"
corners = ["fast_hot"]
reason = "the specification sets device stress at the fast corner, hot, at 1.32 V"
about = "Largest voltage across any sg13_hv terminal pair"

[[spec]]
name = "stress_substrate"
figure = "stress.below_substrate_v"
max = 0.3
unit = "V"
corners = ["fast_hot"]
reason = "the specification sets device stress at the fast corner, hot, at 1.32 V"
about = "Deepest source or drain below the substrate"

# buffer output into the divider latch
[[spec]]
name = "buffer_ln"
figure = "startup_ln.vpp_mv"
min = 300
unit = "mV"
about = "Differential swing into the latch, low-noise mode"

[[spec]]
name = "buffer_lp"
figure = "startup_lp.vpp_mv"
min = 300
unit = "mV"
about = "Differential swing into the latch, low-power mode"

# phase noise at 1 MHz offset, from the model
[[spec]]
name = "pn_ln"
figure = "model.pn_ln_dbc"
max = -110
unit = "dBc/Hz"
about = "Phase noise at 1 MHz, low-noise mode (model estimate)"

[[spec]]
name = "pn_lp"
figure = "model.pn_lp_dbc"
max = -102
unit = "dBc/Hz"
about = "Phase noise at 1 MHz, low-power mode (model estimate)"

# power of core, bias and buffer
[[spec]]
name = "power_ln"
figure = "startup_ln.power_mw"
max = 9
unit = "mW"
corners = ["typical"]
reason = "the specification sets power at the typical corner"
about = "Core, bias and buffer power, low-noise mode"

[[spec]]
name = "power_lp"
figure = "startup_lp.power_mw"
max = 3.6
unit = "mW"
corners = ["typical"]
reason = "the specification sets power at the typical corner"
about = "Core, bias and buffer power, low-power mode"

# model against the transistors
[[spec]]
name = "model_amplitude_ln"
figure = "model.amp_err_ln_pct"
max = 15
unit = "%"
about = "Model amplitude against the transient, low-noise mode"

[[spec]]
name = "model_amplitude_lp"
figure = "model.amp_err_lp_pct"
max = 15
unit = "%"
about = "Model amplitude against the transient, low-power mode"

# main function on transistors
[[spec]]
name = "function_typical"
figure = "startup_ln.f_ghz"
min = 2.36
max = 2.52
unit = "GHz"
corners = ["typical"]
reason = "the carrier at the middle band code is held at the typical corner, and division at every corner"
about = "Carrier at the middle band code, from enable"

[[spec]]
name = "function_divider"
figure = "startup_ln.div_ratio"
min = 1.99
max = 2.01
about = "Carrier over the divided output"

# stretch
[[spec]]
name = "pn_ln_stretch"
figure = "model.pn_ln_dbc"
max = -117
unit = "dBc/Hz"
stretch = true
about = "Phase noise at 1 MHz, low-noise mode, stretch"

[[spec]]
name = "pushing_stretch"
figure = "pushing.mhz_per_v"
max = 20
unit = "MHz/V"
stretch = true
about = "Frequency pushing, stretch"
