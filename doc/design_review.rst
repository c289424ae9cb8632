Design review
=============

The plan was reviewed before any circuit was designed. Each finding below gives the case that failed, its severity, the fix that went into the design or the reason for none, and the test or run that covers it now. A part still pending is marked as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Source spirals coupled with the wrong sign
     - With k = +0.71 from each drain spiral to its source spiral the source swings in anti-phase (0.357 at -176 degrees), degenerates the pair and halves the ln swing.
     - blocks a row
     - k(LDi, LSi) = -0.71 in the coil file's directions, with the cross terms +0.547 and -0.388.
     - tests/test_coils.py: in-phase source within 10 degrees, ratio 0.71 sqrt(LS/LD) within 5%.
   * - Tail-less pair has no current control
     - With a fixed gate bias the amplitude grows until Vds collapses, and lp drew 2.22 mA from a 0.96 mA bias (3.62 mW before the buffer).
     - blocks a row
     - Segmented sg13_lv_nmos tail sink at the centre tap, 4.0 mA in ln and 1.95 mA in lp, set by the mode pin.
     - startup_ln and startup_lp power at typical (power_ln, power_lp), core_current_ln and core_current_lp at every corner, and the model's mode check, which fails a tail current on the wrong side of 2.55 mA for its mode (tests/test_model.py).
   * - Model tank form differs from the coil file
     - The parallel-resistor tank of the reference gives 105 ohm where the coil file gives 313 to 316 ohm, 1.8 to 3 times off in amplitude.
     - blocks a row
     - The model derives its tank from the coil file's matrix and series loss at the corner's temperature, and adds the rest of the tank from .ac runs of the circuit.
     - The model bench's coil check (the model's coil tank against an .ac run of the coil file within 2% in Q and frequency, at every corner), tests/test_model.py (the tank impedance within 5% of the coil file's .ac run at 27 C and 105 C, a doubled coil Q caught), and model_amplitude_ln and model_amplitude_lp at every corner.
   * - Source swing past the substrate limit
     - Sources at 0 V DC with n = 0.355 reach -0.31 V at typical and about -0.42 V at -40 C.
     - blocks a row
     - The tail lifts the centre tap to about 0.2 V and LS was 0.16 nH (n = 0.28), now 0.25 nH (n = 0.36, finding 24). The buffer's divider is sized for the largest amplitude.
     - stress bench at fast_hot (stress_substrate) and at ff, -40 C, 1.32 V (stress_substrate_fast_cold).
   * - Gate bias charged from 50 uA, kick lost
     - iref alone charges the gate nets in 48 to 69 ns while the kick decays in 1.8 ns, so t90 in lp at slow_hot reaches 95 to 120 ns.
     - blocks a row
     - The replica carries iref in every state of en, so the gates are biased before enable and en switches only the tail mirror gate.
     - startup_lp at slow_hot, and the bench startup_nokick with row startup_lp_without_kick (lp at slow_hot without the kick).
   * - t90 against an unsettled final amplitude
     - A sample that never starts gives t90 near 0, and a creeping start-up reads 99.1 ns against 103.6 ns.
     - blocks a row
     - lavco/measure.py requires a settled final amplitude above 150 mV per side, or prints no figure.
     - tests/test_measure.py: dead and creeping waveforms.
   * - Band edges without corner margin
     - 2.25 to 2.65 GHz at typical gives 2.372 GHz at the low edge with cap_cmim over 85% of the tank at ss with wcs passives.
     - costs margin
     - 2.26 to 2.66 GHz at typical over both modes, with 0.12 pF bank units and a 184 um varactor so that each band spans more than a step at slow_cold.
     - tune bench at every corner, and the corner crossings of `make crossings` outside CI (Corner crossings).
   * - Tune bench far over its run budget
     - Sixteen oscillating states from enable cost about 9 start-up runs.
     - costs margin
     - One transient per mode and vtune value with the band code stepped every 40 ns.
     - tune bench CPU time against S, recorded in the README.
   * - iref pin floating while disabled
     - 50 uA into 1 Mohm drives an open pin towards 50 V.
     - costs margin
     - The replica sinks iref in every state of en and mode.
     - stress bench, disable step (iref_disabled_v).
   * - Inductance matrix not positive definite
     - The two named couplings alone give a negative common-mode determinant, and ngspice makes energy.
     - blocks a row
     - The cross couplings of the shared flux are added.
     - tests/test_coils.py: positive definiteness.
   * - Integration method reads the carrier low
     - Gear at a 10 ps maximum step read the carrier 17 MHz low.
     - minor
     - Method and step chosen against a 1 ps reference run.
     - README, integration section.
   * - Pair gate bias needs more than vdd at slow_cold
     - A replica whose gate is developed by iref would need about 1.15 V at slow_cold, which the ideal 50 uA source of the bench supplies and a real reference on 1.08 V cannot.
     - blocks a row
     - The pair's gate bias comes from vdd through an rppd divider and an hv diode (0.99 V at slow_cold), and iref only sets the tail through an lv diode. The iref pin sits at 0.49 V at typical and 0.61 V at slow_cold in ln.
     - Rows iref_pin_ln and iref_pin_lp of signoff/lavco.toml (pin at most 0.8 V at every corner).
   * - Band change while running drives bank switch sources below the substrate
     - Band 0 stepped to 7 in ln at fast_hot put the bit-2 switch source 0.569 V below the substrate, and no stress run stepped the band.
     - blocks a row
     - Each switch gate is fed through rppd, so the hold resistors lift the bank nodes before the channel closes (0.033 V in the same run).
     - The stress bench's band 7 run, which steps to band 0 at 35 ns and back to 7 at 70 ns, in ln at vtune 0.9 V.
   * - Centre tap rises in oscillation and the pair enters triode
     - ct sits at 0.46 V in ln at typical and 0.39 V at slow_cold while the core oscillates, against 0.60 V before enable. The smallest drain-to-source voltage of the pair is 0.31 V at typical but 0.11 V at slow_cold, under the 0.2 V margin of the plan, so the pair is in triode near each trough.
     - costs margin
     - Taken up again as finding 16 below.
     - See finding 16.

The first landing was reviewed again after it landed, with probe runs at the corners and crossings. Each finding below gives its failing case as the review found it and what the design does now.

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11. Tail current follows the centre tap
     - 0.3 um tail segments mirrored from a unit at 0.18 V of drain, while ct rose to 0.44 to 0.50 V in ln: about 5.0 mA of core current at typical against 4.0 mA, growing with the carrier.
     - blocks a row
     - 2 um tail segments at 2.5 uA/um on a diode reference, within 93 to 107% of the unit from 0.2 to 0.6 V of drain. The unit counts set 3.0 mA in ln and 2.1 mA in lp.
     - Rows core_current_ln and core_current_lp (core_ma of the start-up benches, the drain spirals' current, within 10% at every corner).
   * - 12. Enable and mode edges starve the tail
     - The pass switches tied 1.5 pF of tail gate to the 50 uA iref node at each enable and lp to ln change: supply current down to 1.0 mA for about 4 ns and the carrier down from 357 to 201 mV per side at slow_cold.
     - blocks a row
     - The segment gates stay on their references in every state and lv switches in their drains select the mode, so no edge switches a mirror gate. The ln segments have a gate line and reference of their own, fed from a PMOS copy of iref, so switching them leaves the lp segments' line alone. The buffer's reference is its own PMOS copy.
     - Bench mode_change (lp, ln, lp while running, band 0, vtune 0.2 V) with rows mode_change_floor and mode_change_buffer at every corner. mode_change_floor is on signoff/pending: the fall of ct at the ln to lp step still pulls iref down through the lp segments' gate-drain capacitance (Design failures, section Carrier settling after enable and at a mode change). tail_delay_ns, the enable-to-core-current delay, is printed by the start-up benches.
   * - 13. Start-up, buffer and power judged at one tuning state
     - The tank resistance is 730 ohm at vtune 0.2 V against 1340 ohm at 0.9 V, and the lp carrier died in five of sixteen tune states at slow_hot while startup_lp at band 4 passed.
     - blocks a row
     - The tune bench prints t90 and the buffer swing at band 0 with vtune 0.2 V, power at band 7 with vtune 0.9 V, and the smallest carrier over the sixteen states, in both modes.
     - Rows startup_band0_ln and _lp, buffer_band0_ln and _lp, power_band7_ln and _lp (typical), carrier_floor_ln and _lp.
   * - 14. High band edge without room for extraction
     - Band 7 at vtune 0.9 V reached 2.547 GHz at slow_hot, 1.1% above 2.52 GHz, with 40 fF of estimated wiring on each drain.
     - blocks a row
     - The rows simulate the drawn core's extraction. It put every band about 5.5% higher than the schematic with its estimated wire loads, so each side carries a fixed 0.24 pF that centres the bands on the extraction again (Design failures, section Bands higher on the extracted core).
     - Rows tune_low, tune_high and tune_overlap at every corner, on the extracted core.
   * - 15. Low-power carrier at the measurement floor
     - lp carrier 176 mV per side at slow_hot band 4 and dead in five tune states.
     - blocks a row
     - The kit's hv NMOS model raises its gate resistance with ng, which gave the 32-finger hv varactor a Q of 5 and cost the 128-finger pair about 40% of its negative conductance. The pair and bank switches are written as single fingers (as the layout extracts them), the varactor is lv NMOS, and the lp tail is 2.1 mA.
     - Row carrier_floor_lp (tune.carrier_min_lp_mv, at least 150 mV), printed with the smallest lp carrier over the sixteen tune states.
   * - 16. Low-noise pair in triode at each trough
     - At slow_cold in ln the drain fell to 0.33 V with its source at 0.22 V: 0.10 V of drain to source.
     - costs margin
     - A lower gate bias in ln and cross-coupling of 1.2 pF were tried. With the pair simulated finger by finger the carrier spans about 3.5 to 1 over bands and temperatures, so one tail current per mode cannot hold both the lp floor and 0.2 V at slow_cold band 7.
     - Rows triode_margin_ln, triode_margin_lp, triode_margin_tune_ln and triode_margin_tune_lp (at least 0.2 V), unmet and listed on signoff/pending with their best figures.
   * - 17. Bias on a supply divider
     - The pair's gate bias and the varactor bias came from an rppd divider on vdd: pushing 414 MHz/V at slow_cold against a tuning gain of 66 to 95 MHz/V.
     - costs margin
     - vbias is a pair-finger replica on a resistor drop and vvar an lv diode on a resistor drop, each fed by a PMOS copy of iref. vvar reaches the varactors through 200 kohm and 10 pF, since its reference's noise otherwise set the phase noise through the tuning gain (Design failures, section Phase noise of the low-noise mode).
     - Bench pushing (supply plus and minus 50 mV and vtune 0.2 and 0.9 V at band 4) with row pushing_below_kvco at every corner. The stretch row pushing_stretch is printed.
   * - 18. Device stress at the cold fast crossing
     - At ff, -40 C and 1.32 V: 1.335 V in the load divider's latch at disable and a bank switch source 0.133 V below the substrate on the band step.
     - blocks a row
     - The divider's latch rail carries 200 uA and 2.4 pF. The lp tail switch's gate line is still kicked above vdd at start-up (Design failures, section Control nodes kicked past the rails).
     - Rows stress_lv_fast_cold, stress_hv_fast_cold and stress_substrate_fast_cold (the stress command at fast_hot and -40 C). stress_lv_fast_cold is on signoff/pending.
   * - 19. Stress judged below the largest carrier
     - At ff, -40 C and 1.32 V with vtune 0.9 V, band 7 in ln ran 970 mV per side and put an lv varactor at 1.515 V from gate to substrate, where the stress runs at vtune 0.55 V read 1.411 V.
     - blocks a row
     - The stress command runs band 0 at vtune 0.2 V and band 7 at vtune 0.9 V, each through enable in ln, lp, ln and disable, and the band step at vtune 0.9 V.
     - Rows stress_lv, stress_hv and stress_substrate (fast_hot) and their fast_cold rows. stress_lv_fast_cold is on signoff/pending.
   * - 20. One fixed tail current per mode: the carrier spans 4.3 to 1
     - 223 mV per side in lp at slow_hot, band 0 and vtune 0.2 V against 970 mV in ln at ff, -40 C, band 7 and vtune 0.9 V. The class-C pair lifts ct to 0.53 to 0.65 V and leaves saturation at each trough at the cold corners.
     - blocks a row
     - A gate-bias loop on ct was built and dropped after three attempts, because below the replica's level a fall of the carrier takes the tail out of saturation (Design failures, section Gate-bias loop on the centre tap). The source spirals went to 0.25 nH, which takes the drains' trough up by the sources' larger swing. An amplitude loop that trims the ln segments was built on the schematic and not kept, because it takes the core current out of core_current_ln and cannot reach band 7 at slow_cold (section Amplitude loop on the ln segments, not kept).
     - Rows carrier_floor_ln and carrier_floor_lp (smallest carrier over the sixteen tune states) and the triode rows, which stay on signoff/pending.
   * - 21. Current pushing rises with the core current and sets pn_ln
     - A DC current added at ct gave -11 MHz/mA at 2.15 mA and -31 MHz/mA at 3.17 mA in ln at typical, while the model bench applied one slope between the two modes to both.
     - blocks a row
     - The model bench takes each mode's local pushing from a transient with 3% of its current drawn from ct, and prints it and the tuning gain beside each slow-noise term. The tail segments' gate lines are filtered by 300 kohm, with a bypass that holds them on their diodes for about 240 ns after each switch closes.
     - Rows pn_ln and pn_lp at every corner, the figures pushing_ln_mhz_per_ma, pushing_lp_mhz_per_ma, kvco_ln_mhz_per_v and kvco_lp_mhz_per_v, and the datasheet's table of both per mode and corner.
   * - 22. Tail switch gates on vdd
     - en_high rose 26 mV over vdd at fast_hot, and at the ln to lp step the lp segments' drains followed ct's 80 mV fall and pulled iref down (mode_change_floor 0.974 to 0.978).
     - blocks a row
     - Both switch gates are driven from a level under vdd, a diode-connected switch copy on 10 kohm fed from pref, so each switch holds its segments' drains at 0.27 V while ct moves.
     - Rows stress_lv and mode_change_floor at every corner, and tail_delay_ns printed by the start-up benches.
   * - 23. Pin filter nodes are high-impedance victims
     - en_slow was lifted over vdd by the bit-2 filter node's edge at a band step through 9 fF (stress_lv 1.413 V at fast_hot).
     - blocks a row
     - Every stage after a pin filter is sg13_hv, and so is every stage that an hv stage drives, since an hv stage kicks its output 30 to 70 mV past the rails. Where an hv stage drives lv gates it runs from rails 0.1 V inside the supply.
     - Row stress_lv with the band 7 run's band steps.
   * - 24. Sources never go below ground
     - The sources stayed between 0.226 and 0.814 V, with n = 0.28.
     - specification's technique
     - LS is 0.25 nH (n = 0.36). The carrier per side falls roughly as 1 - n for the same current, so a larger n would cost the lp carrier floor and the buffer rows at slow_hot, band 0. The sources' lowest level is printed by the start-up benches and the tune bench.
     - Figures source_min_v of startup_ln and startup_lp and source_min_ln_v and source_min_lp_v of the tune bench. The sources do not reach below ground at every corner, which signoff/pending records.
   * - 25. make sim fails on a fresh clone
     - make sim stopped on the missing extraction.
     - blocks the main command
     - make sim, make noise and make crossings depend on make extracted.
     - make sim and make noise MODE=lp on a fresh clone (README, section Results).
   * - 26. Slow noise at the idle bias
     - The tail's noise was read with ct at its idle level, 4.5 dB low (pn_ln -108.7 dBc/Hz).
     - blocks a row
     - Noise at the running bias, switch level and vbias filtered.
     - pn_ln, core_noise_ln, core_noise_lp.
   * - 27. Buffer reference under vss at enable
     - nbuf, resting on vss, dipped 0.4 mV under it at enable (stress_lv 1.32035 V at fast_hot).
     - blocks a row
     - nbuf rests on logic_low, 0.1 V over vss.
     - stress_lv, printed to six digits.
   * - 28. Enable soon after power-up
     - Enabled 2 us after power-up, both modes started late at slow_hot; 1 us after, lp failed at slow_cold.
     - blocks a row
     - README and datasheet require en low for 4 us.
     - Power-up runs, slow_hot and slow_cold.
