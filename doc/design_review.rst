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
     - startup_ln and startup_lp power at typical (power_ln, power_lp). The model's mode check is not built yet.
   * - Model tank form differs from the coil file
     - The parallel-resistor tank of the reference gives 105 ohm where the coil file gives 313 to 316 ohm, 1.8 to 3 times off in amplitude.
     - blocks a row
     - The model derives its tank from the coil file's matrix and series loss.
     - Not built yet (phase-noise model).
   * - Source swing past the substrate limit
     - Sources at 0 V DC with n = 0.355 reach -0.31 V at typical and about -0.42 V at -40 C.
     - blocks a row
     - The tail lifts the centre tap to about 0.2 V and LS is 0.16 nH (n = 0.28). The buffer's divider is sized for the largest amplitude.
     - stress bench at fast_hot (stress_substrate). The run at ff, -40 C, 1.32 V is not built yet.
   * - Gate bias charged from 50 uA, kick lost
     - iref alone charges the gate nets in 48 to 69 ns while the kick decays in 1.8 ns, so t90 in lp at slow_hot reaches 95 to 120 ns.
     - blocks a row
     - The replica carries iref in every state of en, so the gates are biased before enable and en switches only the tail mirror gate.
     - startup_lp at slow_hot. The run without the kick is not built yet.
   * - t90 against an unsettled final amplitude
     - A sample that never starts gives t90 near 0, and a creeping start-up reads 99.1 ns against 103.6 ns.
     - blocks a row
     - lavco/measure.py requires a settled final amplitude above 150 mV per side, or prints no figure.
     - tests/test_measure.py: dead and creeping waveforms.
   * - Band edges without corner margin
     - 2.25 to 2.65 GHz at typical gives 2.372 GHz at the low edge with cap_cmim over 85% of the tank at ss with wcs passives.
     - costs margin
     - 2.26 to 2.66 GHz at typical over both modes, with 0.12 pF bank units and a 184 um varactor so that each band spans more than a step at slow_cold.
     - tune bench at every corner. The crossings outside CI are not built yet.
   * - Tune bench far over its run budget
     - Sixteen oscillating states from enable cost about 9 start-up runs.
     - costs margin
     - One transient per mode and vtune value with the band code stepped every 30 ns.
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
     - The stress bench's band-step run (0 to 7 at 70 ns, back to 0 at 200 ns, in ln).
   * - Centre tap rises in oscillation and the pair enters triode
     - ct sits at 0.46 V in ln at typical and 0.39 V at slow_cold while the core oscillates, against 0.60 V before enable. The smallest drain-to-source voltage of the pair is 0.31 V at typical but 0.11 V at slow_cold, under the 0.2 V margin of the plan, so the pair is in triode near each trough.
     - costs margin
     - None yet. The tail sets the current, so power and the start-up rows hold, but the model's current-limited amplitude will not match at slow_cold until the ln current or the gate bias is lowered.
     - Read from a probe run of startup_ln at typical and slow_cold with ct and sp saved. The model rows are not built yet.
