Design failures
===============

Each failure met while the design was built is kept here with its cause and fix. Attempts at a row that is still missed are numbered.

Low-power carrier too small at the hot corners
----------------------------------------------

The first lp core ran 1.8 mA in the tail. At typical its carrier settled at 160 mV per side, barely above the 150 mV that a start-up needs to count, and in the tune bench the lp carrier died at vtune 0.2 V, where the hv varactor is in inversion and at its lossiest. An .ac sweep of the tank with the core disabled gave 730 ohm differential at vtune 0.2 V against 1340 ohm at 0.9 V.

Attempt 1 halved the varactor to w=160u l=0.45u ng=32 and raised the fixed trim capacitor to 0.36 pF to keep band 4 centred. The lp carrier at typical rose to 203 mV per side and the tune bench found a carrier in every band in both modes (run `signoff sim signoff/lavco.toml tune --corner typical`, overlap 9.9 MHz in ln). At slow_hot the lp carrier still settled at only 103 mV per side after a 145 ns rise, and at fast_hot at 127 mV, so startup_lp printed no figure there. With the core enabled, an .ac sweep at slow_hot showed a net differential conductance of only -0.57 mS against -2.34 mS at typical. The coil loss grows by 30% at 105 C while the pair's gm falls from 11.0 to 9.2 mS.

Attempt 2 raised the lp tail from 36 to 41 units (2.05 mA) and moved the replica's lp width to 7.61 um, keeping ln at 80 units. The lp carrier is 245 mV per side at typical, 160 mV at slow_hot (t90 75 ns) and 170 mV at fast_hot (t90 44 ns), and the lp power at typical is 3.58 mW against the 3.6 mW limit (runs in build/sim_a2b, each corner of startup_lp). The slow_hot margin is thin, and no power is left at typical for a further step.

Attempt 3 split each pair device into 128 fingers of 2.5 um. An .ac sweep of the enabled core at slow_hot in lp showed that the gate resistance of the 10 um fingers took a third of the pair's negative conductance: the net conductance went from -1.09 mS at 32 fingers to -1.65 mS at 128 and -1.75 mS at 256. With 41 units the lp carrier rose to 184 mV per side at slow_hot, but the larger swing lifted ct and the tail current with it, and the lp power at typical reached 3.66 mW (run build/sim_a3). The lp tail went back to 39 units (1.95 mA, replica lp width 8.41 um), which gave 3.51 mW at typical, 166 mV per side and t90 62 ns at slow_hot, and 175 mV at fast_hot (run build/sim_a3b).

Bank switch sources below the substrate on an upward band step
--------------------------------------------------------------

A bank switch that was closed holds its two nodes at 0 V. When the code steps up while the core runs, the switch opened within about 100 ps, and its nodes then followed the tank through their cap_cmim around a DC level that the 20 kohm hold resistors lift only over several nanoseconds. In a stress run that steps band 0 to band 7 in ln at fast_hot, the source of the bit-2 switch went 0.569 V below the substrate against the 0.3 V limit (run build/sim_stress, `signoff sim signoff/lavco.toml stress --corner fast_hot`). The runs at a fixed band never showed it.

The fix feeds each switch gate through rppd (40, 20 and 10 kohm for bits 0, 1 and 2, about 6 ns with the gate), so the hold resistors lift the nodes before the channel closes. The same run then gave 0.033 V. The tune bench still finds every band in the last 15 ns of its 30 ns slot (overlap 12.1 MHz in ln at typical, run build/sim_tune2).

Control nodes kicked past the rails
-----------------------------------

The stress_lv row is the 1.32 V supply itself, so any node that a fast edge lifts a few millivolts above vdd or below vss fails it. The first stress run gave 1.355 V across the second mode buffer, whose output the first buffer's edge lifted through the gate-drain capacitance.

Attempt 1 put 55 fF on every buffer and bit-driver output and moved the lp replica switch from the mode pin to the buffered mode. The worst pair fell to 1.337 V and moved to the bit-2 driver at the band step (run build/sim_stress4).

Attempt 2 reached every pin (en, mode, band2 to band0) through 10 kohm and 55 fF, and scaled the bit-driver loads with the driver (55, 110 and 220 fF). The core's worst pair fell to 1.332 V, at the lp replica switch node at enable, and the worst of the whole bench was 1.335 V inside the divider used as the bench's load, whose latch outputs kick about 15 mV above the rail when the clock stops at disable (run build/sim_stress5).

Attempt 3 raised the en and mode filter capacitors to 110 fF and the replica switch node's capacitor to 220 fF, and added a 100 uA standing current on the divider's latch rail, which keeps the rail 26 mV under vdd when the clock stops.
The worst pair fell to 1.327 V, at the lp replica switch node, which the tail's enable edge pulls 7 mV below vss (run build/sim_stress6). After three attempts stress_lv stays on the pending list with this figure. The next step is a stronger hold device on that node and on the tail gate discharge.

Bands read out of order at the slow corners
-------------------------------------------

In the first whole CI run the tune bench found band 4 above band 5 at slow_cold and slow_hot, so no overlap was printed. On the step from band 3 to band 4 the bit-0 and bit-1 switches close, but a closing switch conducts only once its hold resistors have pulled its nodes down from vdd, and with 20 kohm at wcs and a 1.08 V gate drive that took most of the 30 ns slot. The gate-line rppd added for the substrate case slowed the gate too.

The switch gates now rise through an hv PMOS pull-up that the hold driver turns on, and each bank node has an hv NMOS pull-down on the switch gate, so a closing bank settles within a few nanoseconds while an opening one still waits for its hold resistors.

Bands without overlap at slow_cold
----------------------------------

Once the bands read in order, the tune bench at slow_cold gave overlaps of -14.7 MHz in ln and -20.4 MHz in lp (run build/sim_tune4). The varactor halved for the lp carrier spanned 34 to 55 MHz per band there, against bank steps of 40 to 62 MHz. The bank unit went from 0.15 to 0.12 pF and the varactor from 160 to 184 um, which gave 8.2 MHz in ln and 4.7 MHz in lp at slow_cold, 11.1 MHz in ln at slow_hot and 35 MHz at typical, with band 4 at 2.495 GHz in ln at typical (runs build/sim_tune5 and build/sim_a5). At slow_hot and fast_hot the lp carrier at vtune 0.2 V stays under 150 mV per side, so the tune rows still print no figure there.
