# LAVCO

LAVCO is a 2.4 GHz LC VCO hard block for the radio synthesizer of a wireless microcontroller, on IHP SG13G2 at transistor level. Its core is a cross-coupled sg13_hv_nmos pair on a three-spiral transformer. The two drain spirals are coupled in anti-phase, and each drain spiral drives its own source spiral in phase, so the drains swing above vdd and the sources below their centre tap. A tail sink at the source spirals' centre tap sets the core current, 4.0 mA in the low-noise mode (ln) and 1.95 mA in the low-power mode (lp), from a 50 uA reference. A varactor pair and a 3-bit cap_cmim bank tune the carrier, and a differential buffer drives the first divide-by-2 latch of the synthesizer's feedback divider.

This is a first cut. Every cell is a transistor-level schematic, the coils are a lumped model, and the core is not drawn yet. The phase-noise model, the layout and the datasheet are not built yet; signoff/pending lists them with every row that is not met.

## Block diagram

```
              vdd
               |
        +------+------+            lavco_coils: LD = 1 nH, LS = 0.16 nH, Q = 10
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
           tail sink, 39 units in lp, 80 in ln (lavco_bias)
               |
              vss

   iref --> replica (pair device on one tail unit) --> tail mirror, buffer tail
   vdd --> rppd divider and hv diode --> vbias --> rppd feeds --> M1, M2 gates, varactor bias
```

| Cell | Contents |
|---|---|
| lavco | Top level: core, coils and buffer |
| lavco_core | Pair, tuning and bias, with estimated wire loads (cparasitic) |
| lavco_pair | M1, M2, sg13_hv_nmos w=320u l=0.45u in 128 fingers |
| lavco_tune | hv MOS varactor pair through 3.75 pF cap_cmim, 0.36 pF trim, 3-bit bank of 0.12 pF units with hv NMOS switches, their drivers, hold resistors, gate pull-ups and node pull-downs |
| lavco_bias | Replica, segmented tail with mode and enable switches, centre-tap capacitor, gate bias, cross-coupling capacitors, buffer tail reference |
| lavco_coils | LD1, LD2, LS1, LS2 with series loss and the full coupling matrix |
| lavco_buffer | Differential pair with rppd loads, AC-coupled through a cap_cmim divider |
| lavco_div2 | CML divide-by-2 with its own 50 uA reference |

## Results

Every figure below comes from the CI run of 2026-12-22 on a fresh clone of commit a48cbfd (`.ci/run`, which calls `make test`), whose circuits and benches are those of this commit. Its verdict was SIGNOFF OPEN: every item that failed is on signoff/pending. Each cell gives the worst figure at that corner (✗ where it misses), and the mismatch rows give the worst of five fixed-seed samples at typical. Source names the netlist that made the figure: every figure so far is from the schematic, since the core is not drawn and the phase-noise model is not built. The table was written by `python3 -m lavco.results` from that run's build/signoff/lavco/spec/values.csv and post logs, and signoff/pending gives the reason for every row that is not met.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Met | Source |
|---|---|---|---|---|---|---|---|
| tune_low | ≤ 2.36 GHz |  |  |  |  | no | pending: unmet at slow_hot and fast_hot: the lp carrier at vtune 0.2 V stays under 150 mV per side, so no lp band edges are printed there (ln alone reaches 2.196 and 2.306 GHz); three attempts on the lp carrier are in doc/failures.rst |
| tune_high | ≥ 2.52 GHz |  |  |  |  | no | pending: unmet at slow_hot and fast_hot for the same lp carrier (ln alone reaches 2.547 and 2.699 GHz) |
| tune_overlap | ≥ 0 MHz |  |  |  |  | no | pending: unmet at slow_hot and fast_hot for the same lp carrier (ln alone overlaps by 11.1 and 72.8 MHz; 4.7 MHz at slow_cold in lp) |
| startup_ln | ≤ 100 ns | 17.94 | 28.63 | 30.25 | 20.94 | yes | schematic |
| startup_lp | ≤ 100 ns | 22.07 | 25.44 | 55.68 | 40.15 | yes | schematic |
| startup_ln_mismatch | ≤ 100 ns | 18.55 (5 samples) |  |  |  | yes | schematic |
| startup_lp_mismatch | ≤ 100 ns | 23.23 (5 samples) |  |  |  | yes | schematic |
| stress_lv | ≤ 1.32 V |  |  |  | 1.328 ✗ | no | schematic |
| stress_hv | ≤ 3.6 V |  |  |  | 1.822 | yes | schematic |
| stress_substrate | ≤ 0.3 V |  |  |  | 0.02963 | yes | schematic |
| buffer_ln | ≥ 300 mV | 1051 | 1213 | 1144 | 877.4 | yes | schematic |
| buffer_lp | ≥ 300 mV | 569.6 | 838.1 | 381.2 | 370.6 | yes | schematic |
| pn_ln | ≤ -110 dBc/Hz |  |  |  |  | no | pending: not built yet: the phase-noise model (lavco/model.py) and its model bench |
| pn_lp | ≤ -102 dBc/Hz |  |  |  |  | no | pending: not built yet: the phase-noise model and its model bench |
| power_ln | ≤ 9 mW | 6.976 |  |  |  | yes | schematic |
| power_lp | ≤ 3.6 mW | 3.509 |  |  |  | yes | schematic |
| model_amplitude_ln | ≤ 15 % |  |  |  |  | no | pending: not built yet: the model's coupled-tank amplitude against its own transient |
| model_amplitude_lp | ≤ 15 % |  |  |  |  | no | pending: not built yet: the model's coupled-tank amplitude against its own transient |
| function_typical | ≥ 2.36 and ≤ 2.52 GHz | 2.495 |  |  |  | yes | schematic |
| function_divider | ≥ 1.99 and ≤ 2.01 | 2 | 2 | 2 | 2 | yes | schematic |
| pn_ln_stretch (stretch) | ≤ -117 dBc/Hz |  |  |  |  | no | pending: not built yet: there is no model bench |
| pushing_stretch (stretch) | ≤ 20 MHz/V | 6.156 | 413.9 ✗ | 382.1 ✗ | 85.11 ✗ | no | schematic |
| iref_pin_ln | ≤ 0.8 V | 0.4869 | 0.6078 | 0.5859 | 0.3967 | yes | schematic |
| iref_pin_lp | ≤ 0.8 V | 0.4785 | 0.5691 | 0.524 | 0.3897 | yes | schematic |

![Start-up in ln at typical](doc/plots/startup_ln_typical.png)

The plot is the start-up in ln at typical from `make sim` (2026-12-22): the tank, the buffer output and the first divider's output. The divider free-runs until the carrier reaches it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Core, bias and buffer supply |
| vss | ground | 0 V | Ground and substrate |
| en | input | CMOS | Enable, active high |
| mode | input | CMOS | 1 selects ln, 0 selects lp |
| band2, band1, band0 | input | CMOS | Band code, band2 the MSB; a higher code gives a higher frequency |
| vtune | input | 0.2 to 0.9 V | Varactor control from the loop filter; a higher voltage gives a higher frequency |
| iref | input | 50 uA into the pin, pin at most 0.8 V | Bias reference, sunk in every state of en and mode |
| outp, outn | output | at least 300 mVpp differential | Buffer output into lavco_div2 |

The iref pin sits at one lv gate-source voltage (0.49 V at typical and 0.61 V at slow_cold in ln, in the CI run of the results table), so a PMOS current source on a 1.08 V supply keeps its headroom. The pair's gate bias comes from vdd through an rppd divider and an hv diode, not from iref. The rows iref_pin_ln and iref_pin_lp of signoff/lavco.toml hold the pin below 0.8 V at every corner.

In the tune bench, which reads each band in the second half of its 30 ns slot, the ln bands come out in order with even steps at every corner. A closing switch gets its gate from an hv PMOS pull-up and its nodes from hv NMOS pull-downs within a few nanoseconds. An opening switch's gate falls through rppd, so the switch opens only after its hold resistors have lifted the bank nodes off 0 V. With the band stepped from 0 to 7 in ln at fast_hot, no switch source goes more than 0.03 V below the substrate.

## Use

The project needs ngspice, GNU make, Python 3 with venv, the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`. Two commands on a fresh clone do all the set-up:

```
make sim              # ln at typical: enable to steady state, plot in build/sim/
make sim MODE=lp CORNER=slow_hot
make test             # pytest, then signoff run signoff/lavco.toml, then the pending list
```

`make tables` writes gm/ID, fT and intrinsic-delay tables for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos at each corner under build/tables. `make noise`, `make layout` and `make datasheet` are not built yet and exit with an error.

`signoff run` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which `make test` prints after the verdict.

## Benches

Every bench instantiates lavco, a lavco_div2 on its outputs and a second lavco_div2 as that stage's load. vdd comes through 0.2 ohm, en, mode and the band bits through 1 kohm with 100 ps edges, vtune through 10 kohm with 10 pF, and iref and each divider's reference as 50 uA with 1 Mohm in parallel. en rises at 5 ns, and a 0.2 V differential step reaches dp and dn through 10 kohm and 10 fF at the same moment.

| Bench | Form | Figures |
|---|---|---|
| startup_ln, startup_lp | 205 ns from time zero, band 4, vtune 0.55 V | t90_ns, vpp_mv, power_mw, f_ghz, div_ratio, iref_v |
| tune | four 310 ns transients (ln and lp, vtune 0.2 and 0.9 V), band code stepped 0 to 7 every 30 ns from 70 ns | f_low_ghz, f_high_ghz, overlap_mhz, worst of both modes |
| stress | command at fast_hot: enable, ln, lp, ln, disable at band 0 and band 7, and a run that steps band 0 to 7 and back in ln | lv_max_v, hv_max_v, below_substrate_v, iref_disabled_v |
| pushing | carrier at vdd - 50 mV and vdd + 50 mV | mhz_per_v |

lavco/measure.py turns the waveforms into figures. The final amplitude is the mean envelope over the last 20 ns, and it counts only when it is above 150 mV per side and changes by less than 1% between the last two 10 ns windows. Otherwise no figure is printed and the row fails.

## Simulation settings

The start-up, tune and pushing decks integrate with the trapezoidal method at a maximum step of 5 ps and reltol 1e-4. The step was chosen against a reference run of startup_ln at typical with Gear at a 1 ps maximum step, which gave a carrier of 2.43351 GHz. The candidates, each the same deck with only the method and step changed, gave:

| Method and maximum step | Carrier | Against the reference | CPU time |
|---|---|---|---|
| Gear, 1 ps (reference) | 2.43351 GHz | 0 | 383 s |
| Gear, 5 ps | 2.42935 GHz | -4.2 MHz | 110 s |
| Gear, 3 ps | 2.43196 GHz | -1.6 MHz | 153 s |
| Gear, 2 ps | 2.43293 GHz | -0.6 MHz | 223 s |
| trapezoidal, 5 ps (chosen) | 2.43252 GHz | -1.0 MHz | 103 s |

These five runs, and the CPU times below, were made on the circuit as it stood before the pin filters, the bank settling changes and the 128-finger pair recorded in doc/failures.rst, and were not repeated since. The stress command keeps Gear at 5 ps, because it judges peak voltages and not the carrier.

CPU times are user time from `/usr/bin/time` on this machine while other runs shared it. One 205 ns start-up run (S) takes 103 s, which is over the plan's 90 s. The tune run (four 310 ns transients) takes 869 s, or 8.4 S, against the 6.25 S a run that the plan budgets, so both stand on signoff/pending until the benches are shortened. The whole CI run, `.ci/run` on a fresh clone, took 758 s of wall time on 8 cores, of which the specification rows took 647 s and the circuit fault 83 s.

## Layout

Not built yet. The core will be drawn with the kit's PCells and extracted. Until then every row is judged on the schematic with estimated wire loads.
