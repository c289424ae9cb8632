# LAVCO

LAVCO is a 2.4 GHz LC VCO hard block for the radio synthesizer of a wireless microcontroller, on IHP SG13G2 at transistor level. Its core is a cross-coupled sg13_hv_nmos pair on a three-spiral transformer. The two drain spirals are coupled in anti-phase, and each drain spiral drives its own source spiral in phase, so the drains swing above vdd and the sources below their centre tap. A tail sink at the source spirals' centre tap sets the core current, 3.0 mA in the low-noise mode (ln) and 2.1 mA in the low-power mode (lp), from a 50 uA reference. An lv MOS varactor pair and a 3-bit cap_cmim bank tune the carrier, and a differential buffer drives the first divide-by-2 latch of the synthesizer's feedback divider.

The core is drawn and clean in DRC and LVS, and every row of signoff/lavco.toml simulates its extraction: Magic's capacitance-only netlist of the drawn core, with its parallel fingers merged by lavco/fingers.py (section Layout). The coils are a lumped model outside the core, and the buffer and the divider are schematics with estimated wire loads. The phase-noise model (lavco/model.py) takes its inputs from its own simulations at each corner (section Phase-noise model), and doc/datasheet.md collects every figure of the last full run with its source. signoff/pending lists every row that is not met.

## Block diagram

```
              vdd
               |
        +------+------+            lavco_coils: LD = 1 nH, LS = 0.25 nH, Q = 10
        LD1  k=-0.77  LD2
        |             |
   dp --+--+-------+--+-- dn ----> lavco_buffer ----> outp/outn ----> lavco_div2
        |  | tune  |  |            (cap divider,                     (CML latch pair)
        |  varactors, 3-bit bank    rppd loads)
        |             |
   M1 gate <-- Cc -- dn            M2 gate <-- Cc -- dp
        |             |
   sp --+             +-- sn       k = -0.71 from each drain spiral to its own source spiral
        LS1          LS2
        +------+------+
               ct ---- cap_cmim to vss
               |
      lp switch (en)   ln switch (en and mode)      switch gates driven from the switch level
               |            |
           42 units     18 units      2 um segments, gates on their filtered lines in every state
               |            |
              vss          vss

   iref --> diode unit --> 300 kohm --> lp segment gates
        --> PMOS copies --> ln diode unit --> 300 kohm --> ln segment gates
                        --> switch level: switch copy on 10 kohm --> 100 kohm, 14 pF
                        --> vbias: pair-finger replica on a resistor drop --> 100 kohm, 10.5 pF
                                   --> rppd feeds --> gates
                        --> vvar: lv diode on a resistor drop --> rppd feeds --> varactor gates
                        --> buffer reference (30 uA in lp, 50 uA in ln)
```

| Cell | Contents |
|---|---|
| lavco | Top level: core, coils and buffer |
| lavco_core | Pair, tuning and bias; drawn, and simulated from its extraction |
| lavco_pair | M1, M2, sg13_hv_nmos, 128 single fingers of 2.5 um by 0.45 um a side |
| lavco_tune | 0.24 pF fixed cap_cmim on each drain, lv NMOS varactor pair behind 1.1 pF cap_cmim with 0.25 pF to vss, 3-bit bank of 0.155 pF units with hv NMOS switches, their thick-oxide drivers, hold resistors, gate pull-ups and node pull-downs |
| lavco_bias | Pin filters with thick-oxide first stages and their logic rails, diode references for the lp and ln segments, filtered segment gate lines with start-up bypasses, segmented tail with drain switches on the filtered switch level, ln enable gate, centre-tap capacitor, filtered pair gate bias, varactor bias, buffer reference, cross-coupling capacitors |
| lavco_coils | LD1, LD2, LS1, LS2 with series loss and the full coupling matrix |
| lavco_buffer | Differential pair with rppd loads, AC-coupled through a cap_cmim divider |
| lavco_div2 | CML divide-by-2 with its own 50 uA reference |

The kit's hv NMOS model raises its gate resistance with ng at a fixed width: a 184 um device in 32 fingers has a Q of 5 at 2.4 GHz, while 32 single fingers of the same width give 89. The layout extracts one device per finger, so the pair and the bank switches are written as single fingers through the kit's m, which also scales their mismatch with the whole area. The varactor is an lv NMOS device, whose capacitance ratio is larger in less area. Its coupling capacitor and its gate load pass at most 0.65 of the drain swing to its gate, which still takes the gate 1.443 V over the substrate in the start-up overshoot at ff, -40 C, band 7 and vtune 0.9 V on the extracted core (stress_lv_fast_cold).

The pair's gate bias (vbias) is a replica of pair fingers at the lp current density above a resistor drop, fed by a PMOS copy of iref. It does not follow vdd while the PMOS is saturated. At the slow corners on 1.08 V the PMOS leaves saturation and vbias stops about 80 mV under vdd, which keeps the tail's drain near 0.2 V at start-up. The gate bias moves the carrier by up to 95 MHz/V in ln, so the replica reaches the feeds through 100 kohm with 10 pF of thick-oxide gate capacitance, which with the gates' own capacitance filters its noise near 110 kHz. The varactor bias (vvar) is an lv diode above a resistor drop, so the varactor's C-V curve keeps its place on the vtune range over process and temperature.

The tail switches' gates are driven from the switch level, a diode-connected copy of the switches at their current density on 10 kohm, fed from pref. In oscillation each switch is then a cascode that holds its segments' drains near 0.27 V while ct moves, and its gate line stays inside the rails. A switch's gate noise moves its segments' drains, which pass it to the core current through their output conductance of about 1 mS, so the level reaches the switch drivers through 100 kohm with 4 pF of cap_cmim and 10 pF of thick-oxide gate capacitance, a corner near 110 kHz. Charging the lp switch gate line from it droops the level by 27 mV at enable at typical, and it recovers over a few microseconds. Thin-oxide gate capacitors are not used on these nodes, because their gate current (about 250 nA per 100 um2 at 1.2 V at the fast corner and 105 C) would drop tens of millivolts across the filters. Each segment group's gate line reaches its reference through 300 kohm, which puts its corner near 40 kHz against the references' noise, and a wide lv bypass holds it on its diode for about 240 ns after its switch closes, while the segments' channel charge settles. A pin filter's node is a high-impedance victim of the wiring, so the first stage after each one is sg13_hv, and so is every stage of the bank's path up to the switch gate lines. The hv stages that drive lv gates run from logic rails 0.1 V inside the supply, since an hv stage kicks its output 30 to 70 mV past its rails at each edge.

## Results

Every figure below comes from the CI run of 2026-12-25 on a fresh clone of commit e401e51 (`.ci/run`, which calls `make test`, with an empty HOME), whose circuits and benches are those of this commit. It exited 0 after 30.0 minutes of wall time and 130 minutes of CPU on 8 cores (user and system time from `/usr/bin/time`). Its verdicts were SIGNOFF OPEN for signoff/lavco.toml, 41 of 46 rows met, every item that failed on signoff/pending and both planted faults caught, and SIGNOFF PASS for signoff/lavco_core.toml. Each cell gives the worst figure at that corner (✗ where it misses), and the mismatch rows give the worst of five fixed-seed samples at typical. The rows whose names end in fast_cold were run at fast_hot with the temperature at -40 C. In every run of signoff/lavco.toml the core is the drawn core's extraction (build/extracted/lavco_core_fingers.spice), and the coils, the buffer and the divider are schematics. signoff's own tables label such a run "schematic", since some of its cells are; its report names the cells that were simulated from their SPICE netlists, and the Source column names the extracted cell from it. The rows whose figure is the model bench's are estimates of the phase-noise model (section Phase-noise model) from .noise, with the slow noise at the running bias and every input simulated on the same netlists. The table was written by `python3 -m lavco.results` from that run's build/signoff/lavco/spec/values.csv, report.json and post logs, and doc/datasheet.md by `make datasheet` from the same run.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Met | Source |
|---|---|---|---|---|---|---|---|
| tune_low | ≤ 2.36 GHz | 2.229 | 2.171 | 2.131 | 2.289 | yes | extracted lavco_core |
| tune_high | ≥ 2.52 GHz | 2.714 | 2.651 | 2.66 | 2.781 | yes | extracted lavco_core |
| tune_overlap | ≥ 0 MHz | 63.85 | 52.63 | 53.68 | 66.93 | yes | extracted lavco_core |
| startup_ln | ≤ 100 ns | 12.73 | 16.08 | 23.94 | 12.81 | yes | extracted lavco_core |
| startup_lp | ≤ 100 ns | 13.12 | 15.7 | 26.83 | 14.04 | yes | extracted lavco_core |
| startup_ln_mismatch | ≤ 100 ns | 12.67 (5 samples) |  |  |  | yes | extracted lavco_core |
| startup_lp_mismatch | ≤ 100 ns | 13.3 (5 samples) |  |  |  | yes | extracted lavco_core |
| stress_lv | ≤ 1.32 V |  |  |  | 1.309 | yes | extracted lavco_core |
| stress_hv | ≤ 3.6 V |  |  |  | 2.215 | yes | extracted lavco_core |
| stress_substrate | ≤ 0.3 V |  |  |  | 0.09465 | yes | extracted lavco_core |
| buffer_ln | ≥ 300 mV | 1124 | 1046 | 994.1 | 1108 | yes | extracted lavco_core |
| buffer_lp | ≥ 300 mV | 666.3 | 643.4 | 567.3 | 637.1 | yes | extracted lavco_core |
| pn_ln | ≤ -110 dBc/Hz | -112.4 | -112.3 | -111.4 | -111.7 | yes | model, inputs from extracted lavco_core |
| pn_lp | ≤ -102 dBc/Hz | -111.3 | -113.4 | -108.9 | -109.1 | yes | model, inputs from extracted lavco_core |
| power_ln | ≤ 9 mW | 4.8 |  |  |  | yes | extracted lavco_core |
| power_lp | ≤ 3.6 mW | 3.266 |  |  |  | yes | extracted lavco_core |
| model_amplitude_ln | ≤ 15 % | 2.638 | 3.309 | 2.749 | 1.768 | yes | model, inputs from extracted lavco_core |
| model_amplitude_lp | ≤ 15 % | 3.609 | 6.061 | 2.366 | 1.648 | yes | model, inputs from extracted lavco_core |
| function_typical | ≥ 2.36 and ≤ 2.52 GHz | 2.481 |  |  |  | yes | extracted lavco_core |
| function_divider | ≥ 1.99 and ≤ 2.01 | 2 | 2 | 2 | 2 | yes | extracted lavco_core |
| pn_ln_stretch (stretch) | ≤ -117 dBc/Hz | -112.4 ✗ | -112.3 ✗ | -111.4 ✗ | -111.7 ✗ | no | model, inputs from extracted lavco_core |
| pushing_stretch (stretch) | ≤ 20 MHz/V | 1.212 | 76.58 ✗ | 58.81 ✗ | 25.36 ✗ | no | extracted lavco_core |
| iref_pin_ln | ≤ 0.8 V | 0.3661 | 0.4197 | 0.3896 | 0.3099 | yes | extracted lavco_core |
| iref_pin_lp | ≤ 0.8 V | 0.3659 | 0.4196 | 0.3894 | 0.3098 | yes | extracted lavco_core |
| core_current_ln | ≥ 2.7 and ≤ 3.3 mA | 2.974 | 2.945 | 2.918 | 3.054 | yes | extracted lavco_core |
| core_current_lp | ≥ 1.89 and ≤ 2.31 mA | 2.002 | 1.97 | 1.964 | 2.056 | yes | extracted lavco_core |
| triode_margin_ln | ≥ 0.2 V | 0.1722 ✗ | 0.08614 ✗ | 0.4445 | 0.3579 | no | extracted lavco_core |
| triode_margin_lp | ≥ 0.2 V | 0.379 | 0.2728 | 0.5953 | 0.5644 | yes | extracted lavco_core |
| triode_margin_tune_ln | ≥ 0.2 V | 0.07177 ✗ | 0.01183 ✗ | 0.2134 | 0.2143 | no | extracted lavco_core |
| triode_margin_tune_lp | ≥ 0.2 V | 0.2052 | 0.07359 ✗ | 0.3845 | 0.4264 | no | extracted lavco_core |
| startup_lp_without_kick | ≤ 100 ns |  |  | 26.84 |  | yes | extracted lavco_core |
| startup_band0_ln | ≤ 100 ns | 14.55 | 19.75 | 35.51 | 15.3 | yes | extracted lavco_core |
| startup_band0_lp | ≤ 100 ns | 15.68 | 19.12 | 49.24 | 17.53 | yes | extracted lavco_core |
| buffer_band0_ln | ≥ 300 mV | 1105 | 1030 | 861 | 1064 | yes | extracted lavco_core |
| buffer_band0_lp | ≥ 300 mV | 638.4 | 624.3 | 438.1 | 580.3 | yes | extracted lavco_core |
| power_band7_ln | ≤ 9 mW | 4.788 |  |  |  | yes | extracted lavco_core |
| power_band7_lp | ≤ 3.6 mW | 3.293 |  |  |  | yes | extracted lavco_core |
| carrier_floor_ln | ≥ 150 mV | 523.9 | 560.1 | 309.5 | 464.1 | yes | extracted lavco_core |
| carrier_floor_lp | ≥ 150 mV | 347.4 | 375.8 | 188.2 | 296 | yes | extracted lavco_core |
| pushing_below_kvco | ≤ 1 | 0.00657 | 0.4222 | 0.3253 | 0.1347 | yes | extracted lavco_core |
| mode_change_floor | ≥ 0.99 | 0.9851 ✗ | 0.978 ✗ | 0.9639 ✗ | 0.9762 ✗ | no | extracted lavco_core |
| mode_change_buffer | ≥ 300 mV | 622.8 | 608.5 | 422.6 | 569.4 | yes | extracted lavco_core |
| stress_lv_fast_cold | ≤ 1.32 V |  |  |  | 1.443 ✗ | no | extracted lavco_core |
| stress_hv_fast_cold | ≤ 3.6 V |  |  |  | 2.475 | yes | extracted lavco_core |
| stress_substrate_fast_cold | ≤ 0.3 V |  |  |  | 0.1689 | yes | extracted lavco_core |
| model_amplitude_ln_typical | ≤ 15 % | 2.638 |  |  |  | yes | model, inputs from extracted lavco_core |
| core_noise_ln | ≤ 90 pA/rtHz | 73.58 | 72.6 | 59.89 | 70.27 | yes | model, inputs from extracted lavco_core |
| core_noise_lp | ≤ 90 pA/rtHz | 62.85 | 63.52 | 50.33 | 58.44 | yes | model, inputs from extracted lavco_core |

The mode_change bench read a floor ratio of 0.985 at typical, 0.978 at slow_cold, 0.964 at slow_hot and 0.976 at fast_hot, with at least 423 mVpp from the buffer (slow_hot). In signoff/lavco_core.toml the extracted core's differential peak on the lumped coils was 0.94 to 1.29 V over typical, slow_hot and fast_hot (at least 0.3 V).

In the same run the sources' lowest level in oscillation was 0.20 to 0.40 V in the start-up benches and 0.16 to 0.36 V over the sixteen tune states, so the sources stay above ground (signoff/pending, sources_below_ground). The largest carrier over the sixteen tune states was 813 mV per side in ln and 645 mV in lp, both at slow_cold, and the smallest 309 mV in ln and 188 mV in lp, both at slow_hot. The model bench's local current pushing in ln was 24.6, 35.5, 1.5 and 5.1 MHz/mA in magnitude at typical, slow_cold, slow_hot and fast_hot, against 3.1, 13.2, 11.7 and 8.6 MHz/mA in lp, with tuning gains of 212 to 302 MHz/V in ln and 279 to 396 MHz/V in lp at vtune 0.55 V. Its gate-bias gain was 17 to 93 MHz/V in magnitude in ln and 0.8 to 17 MHz/V in lp, and the gates' common noise at 1 MHz 5.8 to 10.3 nV/rtHz.

The enable-to-core-current delay (tail_delay_ns) is 5.2 to 5.7 ns at fast_hot, 6.6 to 7.2 ns at typical with the mismatch samples and up to 14.7 ns at the slow corners, where the switch gate lines charge from the switch level.

![Start-up in ln at typical](doc/plots/startup_ln_typical.png)

The plot is the start-up in ln at typical from `make sim` on a fresh clone of commit e401e51 (2026-12-25, with an empty HOME, whose circuits and benches are those of this commit), on the extracted core: the tank, the buffer output and the first divider's output. That `make sim` built the extraction, printed its figures, drew the plot and exited with status 2, because triode_margin_ln misses at typical; `make noise MODE=lp` on the same clone printed both modes' estimates and each contributor, drew its plot and exited 0. The carrier overshoots after enable and settles over about 100 ns while the tail's lines recover from the drain switches' edge (Design failures, section Carrier settling after enable and at a mode change).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Core, bias and buffer supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS | Enable, active high. en must be held low while vdd and iref come up and for at least 4 us after both are present, and the specification's start-up time holds from such an enable. An enable sooner than that, or en held high through power-up, starts late: an enable 2 us after the supply came up started late at slow_hot at band 0 in both modes, and one 1 us after it did not start at slow_cold in lp. |
| mode | input | CMOS | 1 selects ln, 0 selects lp |
| band2, band1, band0 | input | CMOS | Band code, band2 the MSB; a higher code gives a higher frequency |
| vtune | input | 0.2 to 0.9 V | Varactor control from the loop filter; a higher voltage gives a higher frequency |
| iref | input | 50 uA into the pin, pin at most 0.8 V | Bias reference, sunk in every state of en and mode |
| outp, outn | output | at least 300 mVpp differential | Buffer output into lavco_div2 |

The 4 us of the en row comes from power-up runs of the startup_lp and startup_ln decks, which are not part of CI or a make target: vdd, the divider's supply, the pin drivers and iref ramped from 0 in 10 ns with en low, and en and the kick rose a set wait after the ramp. At slow_hot at band 0 and vtune 0.2 V, on the extracted core of commit 6a83ee5 (2026-12-25) with iref from a PMOS mirror on a supply ramped with vdd, the carrier settles from the operating point at 185 mV per side in lp and 300 mV in ln. In lp it reached 90% of that in 58.5 ns from 4 us and in 51.3 ns from 5 us; from 2.5 and 3 us it did not within 400 ns, and from 2 us the carrier stayed under 10 mV per side for 270 ns. In ln it took 57.1 ns from 3 us, 43.6 ns from 4 us and 39.7 ns from 5 us, and from 2 us it did not reach 90% within 400 ns. From 4 us the buffer gave 404 mVpp in lp and 816 mVpp in ln 400 ns after enable; from 2 us, 265 mVpp in lp. In a 10 us run of that slow_hot deck with en held low, the switch level and vbias, each behind a 100 kohm filter, were at 0.673 and 0.850 V 2 us after the ramp and at 0.808 and 0.958 V after 4 us, against 0.871 and 1.004 V after 10 us, while the lp segments' gate line had settled by 2 us. At slow_cold in lp at band 4, on the extracted core of commit a89e7b5, whose circuits are the same, the carrier reached 90% of its settled amplitude in 26.9, 18.3 and 15.8 ns from 2, 3 and 5 us, against 15.7 ns from the operating point; from 1.5 us it was at a third of that amplitude 200 ns after enable, and from 1 us there was no carrier. With en rising with the pin drivers' supply through the ramp there was no carrier 1 us after it. In a 20 us run of that slow_cold deck with en held low, the lp segments' gate line, which charges through its 300 kohm filter, was at 0.24 V 1 us after the ramp and at 0.40 V after 2 us, against 0.42 V settled. The power-up was not run at typical, at the fast corners or with mismatch.

The iref pin is the gate of the tail's diode unit, at one lv gate-source voltage, so a PMOS current source on a 1.08 V supply keeps its headroom. The rows iref_pin_ln and iref_pin_lp of signoff/lavco.toml hold the pin at or under 0.8 V at every corner.

In the tune bench, which reads each band in the second half of its 40 ns slot, the bands come out in order at every corner. A closing switch gets its gate from an hv PMOS pull-up and its nodes from hv NMOS pull-downs within a few nanoseconds. An opening switch's gate falls through rppd, so the switch opens only after its hold resistors have lifted the bank nodes off 0 V.

## Use

The project needs ngspice, GNU make, Python 3 with venv, KLayout, Magic and netgen, the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`. On a fresh clone:

```
make sim              # ln at typical: draws and extracts the core, then enable to steady state, plot in build/sim/
make sim MODE=lp CORNER=slow_hot
make extracted        # draws the core into build/gds and extracts it, with the merged netlist that the benches simulate
make layout           # the same, and renders the layout plot
make test             # pytest, the layout, then signoff run on every configuration, then the pending list
make crossings        # corner crossings outside CI, into doc/crossings.rst
make noise MODE=ln CORNER=typical   # the phase-noise model at one corner, with its plot
make datasheet        # doc/datasheet.md from the last make test
```

`make tables` writes gm/ID, fT and intrinsic-delay tables for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos at each corner under build/tables. `make noise MODE=lp CORNER=slow_hot` runs the model bench at that corner and prints the model's phase noise at 100 kHz, 1 MHz and 10 MHz with each contributor's share, with a plot under build/noise; its 1 MHz figure is the model bench's pn_lp_dbc. `make datasheet` writes doc/datasheet.md and its plots from the last `make test` (build/signoff, with the commit that build/signoff/run.txt names).

`make sim` and `make noise` exit non-zero when a row of their bench misses at that corner, after writing their figures and plot. On a fresh clone of commit e401e51 with an empty HOME, `make sim` ran startup_ln at typical on the extraction it built, drew build/sim/startup_ln_typical.png and exited with status 2 because triode_margin_ln misses, and `make noise MODE=lp` on the same clone printed lp at typical (-111.3 dBc/Hz at 1 MHz), drew its plot and exited 0.

`signoff` is the project's sign-off. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which `make test` prints after the verdicts.

## Benches

Every bench instantiates lavco, a lavco_div2 on its outputs and a second lavco_div2 as that stage's load. vdd comes through 0.2 ohm, en, mode and the band bits through 1 kohm with 100 ps edges, vtune through 10 kohm with 10 pF, and iref and each divider's reference as 50 uA with 1 Mohm in parallel. en rises at 5 ns, and a 0.2 V differential step reaches dp and dn through 10 kohm and 10 fF at the same moment (kick_v, 0.1 V a side, which startup_nokick sets to 0).

| Bench | Form | Figures |
|---|---|---|
| startup_ln, startup_lp | 205 ns from time zero, band 4, vtune 0.55 V | t90_ns, vpp_mv, power_mw, f_ghz, div_ratio, iref_v, core_ma, vds_min_v, source_min_v, tail_delay_ns |
| startup_nokick | startup_lp at slow_hot with the enable kick's sources at 0 V | as startup_lp |
| tune | four 460 ns transients (ln and lp, vtune 0.2 and 0.9 V), band 0 from enable to 180 ns, then band code stepped 1 to 7 every 40 ns | f_low_ghz, f_high_ghz, overlap_mhz (worst of both modes); per mode t90 and buffer swing at band 0 with vtune 0.2 V, power at band 7 with vtune 0.9 V, the smallest and largest carrier, the smallest pair drain-to-source voltage and the sources' lowest level over the sixteen states, the tuning gain per band |
| pushing | ln, band 4: supply 50 mV either side at vtune 0.55 V, and vtune 0.2 and 0.9 V | mhz_per_v, kvco_mhz_per_v, pushing_ratio |
| mode_change | lp from enable at band 0 and vtune 0.2 V, ln at 180 ns, lp at 280 ns, 380 ns | lp_mv, ln_mv, floor_ratio, vpp_min_mv, supply current per stage |
| model | command at every corner: per mode an .op with a .dc of the gates' resistance, .ac of the tank with the tail on and off, .noise of the tank, a .dc table of one pair device, four 180 ns transients (vtune 0.55 V, vtune 0.60 V, 3% of the mode's current drawn from ct, and the gates' mean about 20 mV lower), slow .noise of the varactor control, the core current and the gate bias at the base transient's mean bias, and an .ac run of the coil file alone | pn_ln_dbc, pn_lp_dbc, amp_err_ln_pct, amp_err_lp_pct, pushing_ln_mhz_per_ma, pushing_lp_mhz_per_ma, kvco_ln_mhz_per_v, kvco_lp_mhz_per_v, core_noise_ln_pa, core_noise_lp_pa, gate_noise_ln_nv, gate_noise_lp_nv, gate_gain_ln_mhz_per_v, gate_gain_lp_mhz_per_v, with the model's inputs, amplitude, tank Q and conduction angle |
| stress | command at fast_hot (and at -40 C for the crossing rows): enable in ln, lp at 105 ns, ln at 165 ns and disable at 245 ns, once at band 0 with vtune 0.2 V and once at band 7 with vtune 0.9 V, where band 7 also steps to band 0 at 35 ns and back at 70 ns, after its enable overshoot | lv_max_v, hv_max_v, below_substrate_v, iref_disabled_v |

lavco/measure.py turns the waveforms into figures. The final amplitude is the mean envelope over the last 20 ns, and it counts only when it is above 150 mV per side and changes by less than 1% between the last two 10 ns windows. Otherwise no figure is printed and the row fails. core_ma is the mean of the two drain spirals' currents over the last 20 ns, and tail_delay_ns is the time from the enable edge until that current, averaged over 1 ns, first reaches 90% of its final value.

Each configuration has a planted fault that `signoff run` applies to a copy of the project and must see fail. In signoff/lavco.toml, tests/faults/drain_loss_typo.patch types the second drain spiral's loss as 15.331 ohm for 1.5331 ohm in the coil file, a cell that stays a schematic, and the core then does not oscillate, so function_typical fails. tests/faults/source_ports_swapped.patch swaps the source spirals' ports in the coil file's port list, so each source swings against its own drain; the model still takes the sources in phase and its amplitude runs far over the transient's, so model_amplitude_ln_typical fails, the same figure and limit as model_amplitude_ln at typical alone, so that the fault's run simulates the model bench at one corner and not four. In signoff/lavco_core.toml, tests/faults/crossing_stack_too_deep.patch breaks the layout and LVS must fail (section Layout).

## Phase-noise model

lavco/model.py follows the analysis of the three-spiral transformer oscillator paper (67 GHz three-spiral transformer CMOS oscillator, Section 3), with the tank and the pair taken from simulations of the circuit at the same corner. Every phase noise that it prints is an estimate from .noise, with the slow noise taken at the running core's mean bias, since ngspice has no periodic noise analysis.

The tank is the coil file's inductance matrix and series loss at the corner's temperature, read from cells/lavco_coils.spice, with everything else on the drains and sources (varactors, bank, pair, buffer, wiring) as a 2 by 2 admittance measured by .ac: its loss with the tail off, so that the pair adds no gain, and its capacitance with the tail running. The pair draws its fundamental from each drain and returns it into its source (Section 3.2, eq. 19 to 23, with the couplings as they are rather than one). Before anything else the model's own tank of the coils alone with 2.4 pF a side is held against an .ac run of the coil file within 2% in Q and frequency, and the tail current against its mode: above 2.55 mA in ln and below it in lp, halfway between the tail's 3.0 and 2.1 mA.

The amplitude does not use the (2/π) I of eq. 46. The centre tap is held by 4.8 pF, so at twice the carrier the pair's sum current is free, each device conducts in a pulse near its drain's trough, and the fundamental reaches 0.8 to 0.9 of the tail current. The model drives a .dc table of one pair device (gate-to-source and drain-to-source voltage, at the corner) with (a + n) times the drain swing, where a is the gate coupling from the .ac run and n the source spirals' ratio, sets the bias so that the mean current is the tail's, and solves for the amplitude that the tank returns. The table includes the device's triode region near its drain's trough, and the swing at which the drain meets its own source bounds the result. The tail current is the mean of the drain spirals' currents in the model bench's own transient, which also gives the amplitude that amp_err compares.

The phase noise is eq. 42 of Section 3.4: the tank's noise (coils, varactors, bank, resistors and buffer, from .noise with the tail off and referred to the drains) with the stationary weight 1/(2N²), the pair's thermal noise as eq. 45 with γ and β of the pair device from .noise and .op at its bias, and the pair's flicker through the dc value of its effective ISF over the model's own current pulse, which is zero for the symmetric pair. Slow noise moves the carrier directly, through a gain that each mode reads from four transients over the same last 20 ns. The varactors' control voltage (including the bench's 10 kohm vtune feed) goes through the tuning gain, from a run at vtune 0.6 V against the base run at 0.55 V. The core current goes through the mode's own current pushing, the carrier's change when 3% of the mode's current is drawn from ct. The pair's gate bias goes through the carrier's change per volt of the gates' mean, from a run with a current drawn from each gate that the operating point's .dc sizes for a step of about 20 mV. Each slow noise comes from .noise with ct, and the pair's gates where they are not the output, held at their means over the base transient's last 20 ns. At the DC operating point the pair carries the whole tail current and ct sits one gate-source voltage under vbias, up to 0.4 V lower than in oscillation, where the tail's switches leave triode and pass the tail's noise at full gain. The core current's noise is the current into the hold at ct, without the pair's own noise, which in oscillation moves ct and not the tail's current. The model bench prints each slow contributor with the gain it goes through, and the core current's density at 1 MHz, which the rows core_noise_ln and core_noise_lp hold at or under 90 pA/rtHz. The tail's noise near twice the carrier, shunted by the centre tap's capacitors, is not in the model.

## Simulation settings

The start-up, tune, pushing and mode-change decks integrate with the trapezoidal method at a maximum step of 10 ps and reltol 1e-3. A reference run of the startup_ln deck at typical on the extracted core with a 1 ps step and reltol 1e-4 read 2.48606 GHz, 635.7 mV per side, 3.000 mA of core current and 0.1676 V of drain-to-source margin in 1307 s of CPU. At 10 ps the same deck read the carrier 5.2 MHz (0.21%) low, the amplitude 0.19% low, the core current 0.17% low and the margin 0.8 mV high in 104 s; at 5 ps it read the carrier 1.4 MHz low, the amplitude 0.03% low, the core current 0.9% low and the margin 0.1 mV low in 153 s (the deck that `signoff sim signoff/lavco.toml startup_ln --corner typical` wrote, run by hand at 1 ps, and `signoff sim` at each step, on the circuits of commit 6f27b3c). The tune bench at 10 ps read the low and high band edges 2.5 to 5.4 MHz lower than at 5 ps at each of the four corners, the overlap within 0.3 MHz and every drain-to-source margin within 2 mV (`signoff sim` of the tune bench at each corner, against the four-digit figures of an earlier CI run of the same circuits at 5 ps whose commit is not in this history), which the band edges' margins of at least 71 MHz hold many times over, and the mode_change bench at typical read a floor ratio of 0.9825 against 0.9828. The model bench's transients run at a fixed 10 ps step and reltol 1e-3, because the model compares amplitudes and takes slopes between runs of the same step; a 20 ps step read pn_ln up to 0.5 dB lower and the ln current pushing 11% lower at slow_cold, and was not taken (`signoff sim` of the model bench at each corner). Every transient, including those of the model and stress commands and the core's own start-up in signoff/lavco_core.toml, factors its matrix with KLU (`.options klu`), which cut the CPU time of a start-up run by a third against ngspice's default Sparse 1.3 with the same carrier and amplitude to 0.01% (105 against 159 s of user time in hand runs of the startup_ln deck at typical side by side outside signoff, and 81 against 104 s under `signoff sim`); the start-up, pushing and mode-change benches at typical read their carriers, amplitudes and currents within 0.1% of Sparse's and t90 within 0.2 ns, the mode-change floor and the pushing bench's tuning gain identically, the tune bench its band edges to four digits, and the stress command the same lv and hv peaks with the substrate dip within 0.2 mV (`signoff sim` of each bench, both ways). ngspice does not run .noise with KLU, so the model bench's operating-point, .ac and .noise decks keep Sparse. The stress command keeps Gear at 5 ps and reltol 1e-4, because it judges peak voltages: with reltol 1e-3 it read the hv peak at the cold crossing 10 mV lower (2.452 against 2.462 V) and the lv peak 4 mV lower, so that setting was not taken (`signoff sim` of the stress bench at fast_hot, both ways). Band 7's run also steps to band 0 and back, in place of a run of its own and a separate run that stepped band 0 to 7 and back: at fast_hot and at the cold crossing the two runs gave the same lv and hv peaks as the three, with the same devices at the same times, and a substrate dip 0.4 mV shallower at fast_hot (0.09406 against 0.09447 V, and 0.1648 V at the cold crossing both ways), in 1280 s of CPU against 2142 s (`signoff sim` of the stress bench at fast_hot, both ways). The ln carrier that it prints for band 7 is read 35 ns after the return to band 7 and is not settled: 690 against 730 mV per side at fast_hot.

The decks that include benches/lavco_bench.inc (start-up, tune, pushing and mode change) skip ngspice's plain Newton solve of the operating point and start from gmin stepping (`.options noopiter`). On the fifth mismatch sample of startup_lp at typical in the CI run of commit 69785cc, the plain solve settled on a false point with band1's filter node at -5.4e14 V behind its rppd, and the transient stopped at its first step. In 26 of that run's 31 deck runs the plain solve had failed and gmin stepping had found the point; in four it had converged. Run again by hand with the option, the four that had converged (the startup_lp and startup_nokick decks at slow_hot, the mode_change deck at slow_cold and the first mismatch sample of startup_lp at typical) read within 0.3 ns of t90, 0.4% of core current and 0.0001 of the floor ratio, and the startup_lp deck at typical wrote the same waveforms to the printed digit; the other decks were not run again by hand. `signoff sim` of startup_lp at typical with five samples then ran all five.

CPU times are user time from `/usr/bin/time`. On the circuits and benches of commit c84a13e, with KLU on every transient and one bench at one corner at a time beside up to seven other runs on 8 cores (`signoff sim`), one 205 ns start-up run (S), startup_ln at typical on the extracted core, took 61 s. startup_lp took 63 s at typical and startup_nokick 58 s at slow_hot; pushing's four 205 ns transients 229 s at slow_cold; mode_change's one 380 ns transient 112 s at typical; the model command 426 s at typical and the stress command 799 s for fast_hot and the cold crossing together, each command running its ngspice decks one at a time. In the CI run of commit e401e51 (`.ci/run` on a fresh clone with an empty HOME, 30.0 minutes of wall time and 130 minutes of CPU on 8 cores) the specification rows of signoff/lavco.toml took 1211 s of wall time and its two planted faults 406 s; each deck took from its deck to its last output: tune 483 to 528 s per corner, pushing 217 to 260 s, mode_change 91 to 102 s, startup_ln 55 to 70 s, startup_lp 56 to 61 s, the ten mismatch samples 49 to 57 s each and startup_nokick 52 s, and the model command's decks 408 to 449 s of CPU per corner and the stress command's 346 s at fast_hot and 451 s at the cold crossing (the ngspice logs' analysis times). The model command's fourth transient per mode, for the gate-bias gain, adds about a third to its decks. That is within the 200 minutes of CPU that CI's 120 minutes allow on a 2-core machine (Design failures, section CI over its CPU budget).

## Layout

layout/lavco_core.py draws lavco_core with the kit's PCells in KLayout, by its own coordinates, into build/gds/lavco_core.gds. The pair and the varactors are cross-quads with dummy fingers, the tail segments, their two references and the bias copy are two mirrored rows with dummies, and every tank capacitor sits against a short topmetal1 tank bus on the differential axis. One ptap ring, a tie strip under every row and one along the top of each thick-oxide gate capacitor, without which the middle of its 32 um fingers lies more than 20 um from the strips under its row and the next, tie the substrate to vss, so that every part of an N+ active area lies within 20 um of a tie (LU.b). The bank's bottom plates, each wider than 10 um, stand 0.6 um apart (M5.f). Nets run on metal2 tracks in the channel above or below each row and on metal4 spines in the gutters; the pins come first from the outside and their filtered nets last, with nets held at DC between them, so that no wire carries a pin's edge past its filter (Design failures, section Pin filters bypassed by the wiring). The core measures 427.3 by 584.2 um (249,600 um2). The filters of the switch level and of vbias, whose thick-oxide gate capacitors close the two tail rows at both ends, grew it from 422.5 by 522.9 um.

`make extracted` draws the core, runs `signoff extract` on it (Magic, capacitance only, 939 devices, one per drawn finger or element) into build/extracted/lavco_core.spice, and writes build/extracted/lavco_core_fingers.spice with lavco/fingers.py: the fingers that share their four nets, model, width and length become one instance with the kit's m, with their junction areas and perimeters summed and shared evenly, and every other line is copied. That netlist, 79 MOS instances and the extraction's 6.14 pF of wiring capacitance, is the lavco_core that signoff/lavco.toml simulates (its `extracted` key), so every row there is judged on the drawn core. tests/test_fingers.py checks the merge on a small netlist.

The extraction gives 96 fF on each drain, 91 fF on each gate, 74 fF on each source and 165 fF on ct (totals with coupling). Its tank sat about 5.5% higher in frequency than the schematic's, because the kit's device cards add estimated overlap and fringe capacitance in the schematic (pre_layout=1) that the extracted devices leave to the extraction. A fixed 0.24 pF on each drain centres the bands on the extraction, and the schematic now reads about 5% low (Design failures, section Bands higher on the extracted core).

signoff/lavco_core.toml checks the core alone: zero DRC errors in the kit's deck, an LVS match with netgen against cells/, and a 30 ns start-up of Magic's unmerged extraction on the lumped coils with the buffer as its load at typical, slow_hot and fast_hot. Its fault, tests/faults/crossing_stack_too_deep.patch, starts one via stack of the cross-quads a metal too low, which joins the pair's gates and the varactors' gates, and LVS must fail on it. The kit's deck does not catch two of the kit's rules, M5.f and LU.b. Its M5.f check measures metal5 against the wide part of metal5, and the edge that the two share shields it: on the GDS of commit bfd4672, whose bank plates, each 11.4 um wide, stood 0.4 um apart at four places, it reported nothing, and the same check with shielding off reported all four (KLayout runs of the deck's two lines on that GDS). Its LU.b check, as the deck reads, flags only an N+ active area with no tie within 20 um at all. layout/rules.py checks both rules on the GDS, and tests/test_layout_rules.py runs it on the drawn core and on small drawings that break or keep each rule. `make layout` also renders the plot below with layout/render.py.

![Layout of lavco_core](doc/plots/lavco_core_layout.png)

## Corner crossings

`make crossings` runs each block's shortest bench once outside CI at the crossings that the specification's ranges allow (ss at -40 C and 1.32 V, ff at 105 C and 1.08 V, ff at -40 C and 1.32 V, the tune bench with bcs passives on ss transistors and wcs passives on ff transistors, and 20 mismatch samples of startup_lp at slow_hot) and writes doc/crossings.rst, which says which cases were run on which commit. The last run, `python3 -m lavco.crossings -j 4` (the command of `make crossings` with four simulations at a time) on the extracted core, ran on a clean clone of commit e401e51. It held the band edges, start-up, buffer and divider rows at every crossing: the low edge at most 2.331 GHz (ss transistors with bcs passives at -40 C, 1.2% inside the limit) and the high edge at least 2.648 GHz with the passives swapped. The 20 mismatch samples of startup_lp at slow_hot gave t90 from 22.7 to 26.8 ns, a carrier of 275.2 to 280.9 mV per side and 532.7 to 601.1 mVpp from the buffer. The misses are the triode rows (triode_margin_ln 0.041 V and triode_margin_lp 0.177 V at ff, -40 C and 1.32 V, triode_margin_ln 0.080 V at ss, -40 C and 1.32 V, and the tune states down to 0.007 V in ln and 0.063 V in lp with bcs passives on ss transistors) and stress_lv at ff, -40 C and 1.32 V (1.443 V); signoff/pending lists them.
