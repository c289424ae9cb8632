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
     - Segmented sg13_lv_nmos tail sink at the centre tap, 4.0 mA in ln and 1.8 mA in lp, set by the mode pin.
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
     - 2.20 to 2.68 GHz at typical, cap_cmim at most 80% of the tank, varactor sized at the ln amplitude, worst of both modes.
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
