Design failures
===============

Each failure met while the design was built is kept here with its cause and fix. Attempts at a row that is still missed are numbered.

Low-power carrier too small at the hot corners
----------------------------------------------

The first lp core ran 1.8 mA in the tail. At typical its carrier settled at 160 mV per side, barely above the 150 mV that a start-up needs to count, and in the tune bench the lp carrier died at vtune 0.2 V, where the hv varactor is in inversion and at its lossiest. An .ac sweep of the tank with the core disabled gave 730 ohm differential at vtune 0.2 V against 1340 ohm at 0.9 V.

Attempt 1 halved the varactor to w=160u l=0.45u ng=32 and raised the fixed trim capacitor to 0.36 pF to keep band 4 centred. The lp carrier at typical rose to 203 mV per side and the tune bench found a carrier in every band in both modes (run `signoff sim signoff/lavco.toml tune --corner typical`, overlap 9.9 MHz in ln). At slow_hot the lp carrier still settled at only 103 mV per side after a 145 ns rise, and at fast_hot at 127 mV, so startup_lp printed no figure there. With the core enabled, an .ac sweep at slow_hot showed a net differential conductance of only -0.57 mS against -2.34 mS at typical. The coil loss grows by 30% at 105 C while the pair's gm falls from 11.0 to 9.2 mS.

Attempt 2 raised the lp tail from 36 to 41 units (2.05 mA) and moved the replica's lp width to 7.61 um, keeping ln at 80 units. The lp carrier is 245 mV per side at typical, 160 mV at slow_hot (t90 75 ns) and 170 mV at fast_hot (t90 44 ns), and the lp power at typical is 3.58 mW against the 3.6 mW limit (runs in build/sim_a2b, each corner of startup_lp). The slow_hot margin is thin, and no power is left at typical for a further step. A temperature-rising tail current is the next step if mismatch samples fail.
