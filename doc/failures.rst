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

Attempt 3 raised the en and mode filter capacitors to 110 fF and the replica switch node's capacitor to 220 fF, and added a 100 uA standing current on the divider's latch rail, which kept the rail 26 mV under vdd when the clock stops (since raised to 200 uA, see below).
The worst pair fell to 1.327 V, at the lp replica switch node, which the tail's enable edge pulls 7 mV below vss (run build/sim_stress6). After three attempts stress_lv stays on the pending list with this figure. The next step is a stronger hold device on that node and on the tail gate discharge.

Attempt 4 came with the new bias block, which has no replica switch node. The tail segments now switch in their drains, and the stress command at fast_hot found the lp switch's gate line (en_high) 30 mV above vdd about 8 ns after enable, while the centre tap rises with the growing carrier and its step couples through the switch's channel into the gate line (1.350 V, `signoff sim signoff/lavco.toml stress --corner fast_hot`). Doubling the line's driver and raising its load from 55 fF to 0.3 pF left 1.350 V, because any overshoot fails a limit equal to the supply. The ways out are a gate line held below vdd, which needs its own regulated level, or hv switches, which need about 60 mV of drain at the slow corners where the tail has none to spare. Neither is built, so stress_lv stays on the pending list. At the cold fast crossing (ff, -40 C, 1.32 V) the worst pair is the lv varactor's gate to substrate, 1.426 V during the carrier's overshoot about 9 ns after enable (`signoff run signoff/lavco.toml`, stress at fast_hot and -40 C), which stress_lv_fast_cold now holds. A larger load on the varactor gates or an hv varactor written as single fingers would take it back under 1.32 V, and either moves the band plan.

Bands read out of order at the slow corners
-------------------------------------------

In the first whole CI run the tune bench found band 4 above band 5 at slow_cold and slow_hot, so no overlap was printed. On the step from band 3 to band 4 the bit-0 and bit-1 switches close, but a closing switch conducts only once its hold resistors have pulled its nodes down from vdd, and with 20 kohm at wcs and a 1.08 V gate drive that took most of the 30 ns slot. The gate-line rppd added for the substrate case slowed the gate too.

The switch gates now rise through an hv PMOS pull-up that the hold driver turns on, and each bank node has an hv NMOS pull-down on the switch gate, so a closing bank settles within a few nanoseconds while an opening one still waits for its hold resistors.

Bands without overlap at slow_cold
----------------------------------

Once the bands read in order, the tune bench at slow_cold gave overlaps of -14.7 MHz in ln and -20.4 MHz in lp (run build/sim_tune4). The varactor halved for the lp carrier spanned 34 to 55 MHz per band there, against bank steps of 40 to 62 MHz. The bank unit went from 0.15 to 0.12 pF and the varactor from 160 to 184 um, which gave 8.2 MHz in ln and 4.7 MHz in lp at slow_cold, 11.1 MHz in ln at slow_hot and 35 MHz at typical, with band 4 at 2.495 GHz in ln at typical (runs build/sim_tune5 and build/sim_a5). At slow_hot and fast_hot the lp carrier at vtune 0.2 V stays under 150 mV per side, so the tune rows still print no figure there.

Divider latch over vdd at disable
---------------------------------

In a stress run at ff, -40 C and 1.32 V the worst lv pair was 1.335 V, drain to bulk of xmtn in the divider used as the bench's load, 1.4 ns after en falls. At disable the buffer's outputs rise together by about 0.3 V. The first divider's clock gates follow through the coupling capacitors, so it draws more current and its outputs fall together. That step pulls the load divider's clock gates down until its clock devices nearly cut off. Its rail then rises towards vdd, and the latch sources, left without current, rise by 0.4 V and lift the cross-coupled gates up to 130 mV above the rail. The same event gave 1.305 V at fast_hot.

The rail's standing current was doubled to 200 uA and its capacitor raised from 0.6 to 2.4 pF. In a hand deck driving the buffer and both dividers with the core nodes of that stress run, each change alone gave 1.300 and 1.307 V, and both together 1.279 V. A 5 kohm clock bias lowered the peak to 1.255 V but loaded the buffer by 8% and lost division at fast_hot and 2.2 GHz. A tail on each latch's clock pair sat in triode with the clock biased at the reference diode, which halved the output swing and stopped the load divider at fast_hot. Neither was kept. The stress command then gave 1.280 V for the dividers' worst pair at ff, -40 C and 1.255 V at fast_hot, and both start-up benches still divided by 2.000 at every corner.

Tail current followed the centre tap
------------------------------------

The first tail was 0.3 um sg13_lv_nmos segments whose gates were switched by en and mode. ct rose to 0.44 to 0.50 V in oscillation while the unit's drain sat near 0.18 V, so channel-length modulation set the current (5.0 mA in ln at typical against 4.0 mA), and each mode or enable edge pulled charge off iref through the pass switches.

The tail is now made of 2 um segments at 2.5 uA/um whose gates stay on the iref diode in every state, with lv switches in their drains. A segment carries 93% of the unit's current at 0.2 V of drain and 107% at 0.6 V (a DC sweep at typical, slow_hot and fast_hot). A first version with 1 um segments at 10 uA/um moved by 8% over the same range. A version whose reference unit sat under a pair replica, so that its drain matched ct at start-up, set the start-up current well but raised the iref node by 0.1 V at slow_hot, and in oscillation the core then drew 3.2 mA against 2.2 mA. The plain diode reference was kept.

Tail without headroom at the slow corners
-----------------------------------------

With the pair's gate bias fed from iref through a PMOS copy, vbias can come no closer to vdd than the PMOS's saturation voltage, about 0.1 V, and at 1.08 V the slow corners leave the tail 0.15 to 0.19 V of drain at start-up. The lp core then started with 70 to 88% of its tail current, and at slow_hot band 0 with vtune 0.2 V its carrier settled at 108 mV per side (hand run of startup_lp with the first bias block). The replica drop under vbias was raised to 0.32 V, so that the PMOS leaves saturation at the slow corners and vbias sits 80 mV under vdd there. A version that shorted part of the drop in ln, where the pair runs at a higher density, was dropped again, because the step in vbias at each mode change took about 40 ns to settle through the gate feeds.

Low Q of the kit's multi-finger hv NMOS
---------------------------------------

An .ac sweep of the enabled core put the lp loop gain at slow_hot band 0 near 1.1 even with an lv varactor, and the pair delivered about 60% of the negative conductance that its DC gm predicts. The cause is the kit's hv NMOS model: its gate resistance grows with ng at a fixed width, so the 184 um varactor in 32 fingers had a Q of 5 at 2.4 GHz in every region, while 32 single-finger instances of the same total width gave 89, and ng=1 with m=32 gave the same 89 (.ac of the device behind a source at typical). The layout extracts one device per finger. The pair and the bank switches are now written as single fingers through the kit's m, which also scales their mismatch with the whole area, and with no other change the net conductance of the lp core at slow_hot band 0 went from 1.9 to 4.1 mS. The varactor had already moved to lv NMOS, whose C-V ratio is larger in less area, and it stays there.

Triode margin and low-power floor
---------------------------------

Once the pair was simulated finger by finger, the tank resistance over the bands and temperatures spans about 3.5 to 1: the carrier per side with the same tail current is largest at slow_cold, band 7, vtune 0.9 V and smallest at slow_hot, band 0, vtune 0.2 V. The pair's smallest drain-to-source voltage falls under 0.2 V once the carrier passes about 0.6 V per side at 1.08 V, and the lp carrier must stay over 150 mV per side in every state for the band edges to be measured.

Attempt 1 cut the cross-coupling capacitors from 2.8 to 1.2 pF to attenuate the gate swing. At slow_cold band 0 in ln the margin went from 0.09 to 0.13 V at 721 mV per side, and the lp carrier at slow_hot band 0 fell from 245 to 221 mV (hand runs of startup_ln and startup_lp, tagged V1).

Attempt 2 lowered the lp gate bias to the ln level as well. At slow_cold band 7 in lp the margin stayed at 0.02 V, and the lp core at slow_hot band 0 lost tail current (1.99 mA) and carrier (195 mV) (tag V2).

Attempt 3 cut the tails to 1.6 mA in lp and 1.85 mA in ln. The margin at slow_cold band 7 was still only 0.09 V in lp and 0.06 V in ln, and the lp core at slow_hot band 0 no longer reached 150 mV per side (tag J).

With one tail current per mode the two ends cannot both be met. The tails were set for the band edges and the start-up rows: 2.1 mA in lp and 3.0 mA in ln. The triode rows stay on the pending list with their best figures. A tail current that rises with temperature, or with the lower band code, would narrow the spread and is the next step.

On the extracted core the figures are close to the schematic's: at slow_cold 0.047 V in ln and 0.138 V in lp at band 4, and -0.019 V in ln and 0.014 V in lp over the sixteen tune states, with 0.74 V per side in ln at band 4 (CI run on commit d037018). At ff, -40 C and 1.32 V the ln pair is so deep in triode (0.006 V) that ct rises and the ln core current reads 3.318 mA, over its 3.3 mA row (make crossings on commit a5681c7).

Carrier settling after enable and at a mode change
--------------------------------------------------

After enable the core current overshot to 4.2 mA at 40 ns against 2.9 mA settled in ln at slow_hot, and the carrier took until about 160 ns to change by less than 1% in 10 ns, so the tune bench, which then read band 0 up to 130 ns, gave no t90 or buffer swing there. Hand runs of startup_ln at slow_hot, band 0, vtune 0.2 V, each with one node held by a 1 nF ideal capacitor, found the cause: with vbias, vvar or vtune held the carrier drifted as before, and with iref held it settled to 0.005% at 205 ns against 0.26%. Each drain switch's edge couples through the segments' gate-drain capacitance into about 30 pF of segment gates on iref, which the 50 uA diode recovers over about 30 ns.

An 8 pF capacitor on iref cut the step but slowed the recovery, and the carrier still moved by 1% in 10 ns at 160 ns (hand run tagged F0), so it went back to 1 pF. The tune bench now holds band 0 until 170 ns. The same recovery sets the mode_change bench's floor: at the ln to lp step the ln segments' drains fall, iref dips, and the lp carrier falls to 0.75 of its settled value at typical before it recovers (`signoff sim signoff/lavco.toml mode_change --corner typical`, 0.752 with the mode-dependent vbias).

Attempt 1 held vbias at one level in both modes: 0.778 at typical.

Attempt 2 raised the capacitor on iref to 8 pF: 0.824 at typical, with the slower recovery after enable described above, and it went back to 1 pF.

Attempt 3, on the extracted core, gave the ln segments a gate line of their own: a one-unit diode fed by a PMOS copy of iref, with 1 pF. The ln segments' edges then kick only their own line, and the lp carrier after the return from ln settles where it was before the change (426.5 against 426.7 mV, where the shared line had left it at 413.7 against 429.8 mV). The floor ratio at typical went from 0.768 to 0.978 (`signoff sim signoff/lavco.toml mode_change --corner typical`). What is left is the lp segments' own drain step: at the ln to lp step ct falls by 80 mV, the lp segments' drains follow it through their switch, and their gate-drain capacitance pulls iref down by 2.8 mV, which the diode recovers over about 30 ns (hand run of the same bench with iref, ct and the segment drains saved). mode_change_floor stays on the pending list with this figure. A cascode level on the lp switch's gate, which would hold the segments' drains while ct moves, is the next step; it needs a regulated level below vdd, which would also take the switch's gate line off the supply (stress_lv).

The switch level is now built (section Revised bias and control chain), and the floor on the redrawn extraction is 0.983 at typical, 0.974 at fast_hot and slow_cold and 0.963 at slow_hot, while the schematic of the same core reads 0.995 at typical (`signoff sim signoff/lavco.toml mode_change` at each corner on the circuits of this revision, and with `--schematic` at typical). Two things are left. The switch level itself steps when a switch gate line is charged from it: at the lp to ln step it fell by 30 mV at fast_hot and was still 18 mV low 100 ns after the return to lp, so the segments' drains sat lower and the lp carrier returned 1 to 2% under its value before the change at the slow corners (hand run of the fast_hot deck with the level, the gate lines and the segment drains saved). And the extraction's wiring couples iref to ct (57 fF) and to the ln segments' drains (20 fF): the same typical deck with every wiring capacitance of iref moved to vss read 0.987, and with those of the lp gate line moved 0.984 (hand runs of the extracted netlist so edited). A switch level at four times the current (100 uA on 2.5 kohm) recovered faster and read 0.987 at typical and 0.970 at slow_hot, where the lp carrier still returned 2.4% under its value before the change with 36 uA less supply current, so a slower memory remains, and the level was left at 25 uA (hand runs of the extracted typical and slow_hot decks with the level's devices and resistor so edited). A route of iref away from ct and the cause of that slower memory are the next steps.

Bands higher on the extracted core
----------------------------------

The first whole-circuit run on the extracted core put band 4 at 2.606 GHz in ln at typical, against 2.456 GHz on the schematic (`signoff sim signoff/lavco.toml startup_ln --corner typical`), outside function_typical. An .ac sweep of the enabled core at typical moved band 0 at vtune 0.2 V by 4.2% and band 7 at vtune 0.9 V by 6.8%, so a fixed capacitance of about 0.14 of the smallest tank capacitance was missing on each side. The kit's device cards add estimated overlap and fringe capacitance when pre_layout is 1, its default, which the schematic used; the extracted devices carry pre_layout=0 and leave that capacitance to the extraction, and Magic's capacitance-only extraction found less than the cards' estimate and the schematic's wire loads together. The fix is a 0.24 pF cap_cmim from each drain to vss, on the tank bus. The same .ac sweep then gave 2.408, 2.159 and 2.612 GHz for band 4, band 0 and band 7 against 2.406, 2.161 and 2.604 GHz on the schematic before, and the tune bench on the extracted core read a low edge of 2.305 GHz at fast_hot and a high edge of 2.642 GHz at slow_cold (hand runs of the tune bench on the extracted core). The schematic with pre_layout=1 now sits about 5% low; the rows of signoff/lavco.toml simulate the extracted core.

The extraction has one device per finger, 751 MOS fingers in the drawing of that time (756 with the ln reference), and a 30 ns start-up of the core alone on it took 200 to 250 s of CPU, too slow for the whole-circuit benches in CI. lavco/fingers.py merges the fingers that share their four nets, model, width and length into one instance with the kit's m, with each group's junction areas and perimeters summed and shared evenly, which leaves 61 instances. The .ac resonance of the merged netlist was 0.17% under that of Magic's own at band 4 (2.5377 against 2.5420 GHz, before the trim capacitors), and a start-up run in ln at typical took about 110 s of CPU.

Pin filters bypassed by the wiring
----------------------------------

The stress command on the extracted core at fast_hot gave 1.446 V, against 1.346 V on the schematic: the bit-2 driver's input, band2_slow, rose 126 mV over vdd at enable (`signoff sim signoff/lavco.toml stress --corner fast_hot`). The layout script sorted the metal4 spines and the channel tracks by name, so each pin ran beside its own filtered net (19 to 21 fF from band0 to band0_slow and band2 to band2_slow) and en beside band2_slow (15 fF), which carried the pins' 100 ps edges past the rppd filters. Attempt 1 ordered the spines and tracks pins first, then nets held at DC, then driven lines, and the filtered nets last, with two empty tracks after the pins in each channel. The largest capacitance from a pin to a filtered net fell to 0.11 fF, but the filtered nets now ran beside each other (52 fF from en_slow to mode_slow, 40 fF from en_slow to band2_slow), and the stress command gave 1.469 V, en_slow lifted by band2_slow's edge at a band step (same command).

Attempt 2 keeps two empty places on either side of every pin and filtered net, on the spines and in the channels. The couplings between filtered nets fell to 8 to 12 fF, the core grew from 285.1 by 383.2 um to 337.9 by 409.8 um, and the stress command gave 1.396 V at fast_hot, still en_slow at the band step, and 1.405 V at ff, -40 C, the varactor's gate to substrate in the carrier's overshoot (same command). Any lift of a gate over vdd fails a limit equal to the supply, so stress_lv stays on the pending list with these figures (see also Control nodes kicked past the rails).

Planted circuit fault moved with the design
-------------------------------------------

The first cut's planted fault grounded the fixed trim capacitor, which the present tank no longer has, so the patch could not apply. The planted fault is now a mistyped width on the bit-0 bank capacitors (w=101.6u for w=10.16u), which puts band 4 far under 2.36 GHz at typical and fails function_typical.

Once the rows simulated the extracted core, a slip in cells/lavco_tune.spice no longer reached the simulation: the extraction comes from the drawing, so the mistyped bank width would have changed only the schematic that LVS compares. The circuit fault is now in a cell that stays a schematic: tests/faults/drain_loss_typo.patch types the second drain spiral's loss as 15.331 ohm for 1.5331 ohm in cells/lavco_coils.spice. With it, startup_ln at typical on the extracted core settled at 11.8 mV per side and printed no frequency, so function_typical fails (hand run of startup_ln at typical with the patch applied).

Model amplitude under the transient's
-------------------------------------

The model's first amplitude took the pair's fundamental as (2/π) times the tail current, eq. 46 of 67 GHz three-spiral transformer CMOS oscillator, on the tank measured with the tail off. At typical on the extracted core it gave 558 mV per side in ln against 736 mV in the model bench's own transient, 24% low, and 28% low in lp (`signoff sim signoff/lavco.toml model --corner typical`). That oscillator's pair has its sources on its spirals and no tail, so its sum current follows the devices. Here the centre tap is held by 4.8 pF, about 7 ohm at twice the carrier, so the pair's sum current is free at that frequency and only its mean is set by the tail: each device conducts in a short pulse near its drain's trough, and the fundamental reaches 0.8 to 0.9 of the tail current. The model now takes the pair device's drain current on a grid of gate-to-source and drain-to-source voltages from a .dc sweep of one kit device at the corner, drives it with (a + n) times the drain swing over a period, sets the gate-to-source bias so that the mean current is the tail's, and solves for the amplitude at which the tank returns the drive. The device leaves saturation near its drain's trough, which bounds the fundamental as the amplitude grows. The same run then gave 749 mV against 736 mV in ln and 571 mV against 549 mV in lp, and a centre tap of 0.612 V against 0.592 V in the transient.

Phase noise of the low-noise mode
---------------------------------

The first model run on the extracted core gave -98.0 dBc/Hz at 1 MHz in ln and -96.0 dBc/Hz in lp at typical (`signoff sim signoff/lavco.toml model --corner typical`, commit 9491321's circuits). Near-carrier noise of the tank, the coils and the pair came to about -132 dBc/Hz. What set the figure was slow noise that moves the carrier: the varactor reference's noise through the tuning gain (211 MHz/V in ln), -98.9 dBc/Hz, and the core current's through the current pushing (27 MHz/mA from the two modes' transients), -106.8 dBc/Hz. The varactor reference is a PMOS copy of pref into a diode on 16.5 kohm, and the thermal noise of pref and of the copy, about 110 nV per root hertz on vvar at 1 MHz, reached the varactors through 10 kohm feeds with no filtering at that offset. The core current's noise comes from the references of the tail, mostly the iref diode's own channel noise, which the lp segments multiply by 42 and the ln line's PMOS copy and diode.

Attempt 1 put an RC filter between each tail reference and its segments' gates (200 kohm of rppd and 20 pF of cap_cmim on iref and on ln_ref). On the schematic at typical the ln core current rose from 2.85 mA at the operating point to 3.98 mA over the model bench's transient: each switch edge and the centre tap's ripple reach the filtered gate lines through the segments' gate-drain capacitance, and a 4 us line does not recover within the run. Such a current fails core_current_ln, so the filter was taken out.

Attempt 2 filtered the varactor reference only, where no switch drives the line: 100 kohm and a 20 pF lv NMOS capacitor, with the varactor feeds cut from 10 kohm to 2.5 kohm, whose own noise reaches the varactor directly. On the schematic at typical ln went from -97.8 to -104.1 dBc/Hz and lp from -95.5 to -103.0 dBc/Hz, less than the filter's corner promised: the reference's noise after the filter put the capacitor near 5 pF, and a small .ac run of the same device at 0.834 V read about 0.1 pF where its op point's cgg gave 2.6 pF. The cause was not found, and the capacitor was changed for cap_cmim.

Attempt 3 uses 200 kohm of rppd and 10 pF of cap_cmim (two 5 pF plates, the kit's largest MIM), with the 2.5 kohm feeds. On the extracted core at typical ln gave -106.4 dBc/Hz and lp -109.7 dBc/Hz (`signoff sim signoff/lavco.toml model --corner typical`); the varactor reference fell to -123 dBc/Hz, and ln is now set by the core current's noise, -107.1 dBc/Hz, and the bench's own 10 kohm vtune feed, -116.5 dBc/Hz. The core grew from 138,500 um² to 182,400 um² with the filter's resistors and capacitors. In the CI run of ff30ce6 ln read -111.9 dBc/Hz at slow_hot, -111.2 at fast_hot, -106.4 at typical and -105.2 at slow_cold, where the current pushing is largest (38 MHz/mA against 2 MHz/mA at slow_hot), and lp read -109.3 to -109.9 dBc/Hz at every corner. pn_ln stays on the pending list. Its next step is the tail's reference noise: a larger ln reference current (a lower mirror ratio) and a filter on the tail lines whose gate-drain kicks are cancelled, or source degeneration of the tail and its references.

A second circuit fault had to move a model figure. The model's tank is the circuit's own, measured with the tail off and with it running, so a slip in the coil file's values moves the model and the transient together: ten times the source spirals' loss left the model amplitude within 0.9% and 2.3% of the transient at typical and the phase noise within 0.1 dB, and a tenth of the drain spirals' loss gave 13.6% at most (`signoff sim signoff/lavco.toml model` at typical, slow_cold and slow_hot with each patch applied to a copy). Ten times the source inductance and ten times the loss temperature coefficient stopped the carrier, which fails a row without moving a figure. The planted fault is a swap of sp and sn in the coil file's port list: each source then swings against its own drain, which the model's drive of (a + n) times the drain swing does not describe, and its amplitude ran 20.2% over the transient's in ln and 19.5% in lp at typical (same command). model_amplitude_ln fails.

On the revised core (section Revised bias and control chain) the first CI run caught neither fault. The drain-loss patch carried the old source spirals' loss as its context and no longer applied, and it now carries the present coil file's. With the source ports swapped, the lp transient at slow_hot still moved by 3.7% in 10 ns at 180 ns, and the model bench stopped without any figure for that corner, so model_amplitude_ln gave no value there instead of a miss. The model bench now prints why a mode failed and keeps the other mode's figures, whose rows are judged as before, while the failed mode's rows get no value and fail. With the patch applied to a copy, model_amplitude_ln read 46.9% at slow_hot (`signoff sim signoff/lavco.toml model --corner slow_hot` with the model bench of this revision), against 30.5% at typical, 21.9% at slow_cold and 44.4% at fast_hot in that CI run.

Band 4 read before it settled
-----------------------------

After the varactor reference's filter was drawn, the tune bench at slow_cold printed no overlap: in ln at vtune 0.2 V band 4 read 2.4041 GHz and band 5 2.4040 GHz (`signoff sim signoff/lavco.toml tune --corner slow_cold`), where the CI run of 9491321 had read 2.3946 and 2.4017 GHz. The step from band 3 to band 4 changes every bit. The bit-2 switch opens first, and for about 10 ns the carrier sits near band 7's 2.51 GHz until the bit-0 and bit-1 switches have closed; it then falls through 2.36 GHz and settles about 30 ns after the step, so the second half of a 30 ns slot averaged a carrier that was still moving (hand run of the same deck, ln at vtune 0.2 V only, with the carrier read every 5 ns). The same hand run with the filter's resistors shorted and its capacitors cut to 0.04 pF read 2.4027 and 2.4034 GHz, and with the 10 kohm varactor feeds back 2.4031 and 2.4025 GHz, so neither part of the filter caused it; the larger core's wiring put 15% more capacitance on the switch gate lines (177 against 152 fF on switch0). The bench now steps the band every 40 ns, and the same hand run read every band in order (band 4 at 2.3632 GHz, band 5 at 2.4045 GHz, band 4 settled at 2.3555 GHz 35 ns after its step). Each tune run is 80 ns longer.

Gate-bias loop on the centre tap
--------------------------------

In oscillation the class-C pair lowers its own gate-to-source level, so the centre tap rises from about 0.3 V at enable to 0.45 to 0.65 V, and the pair reaches triode at each drain's trough at the cold corners. A loop that senses ct against a target and sinks current from the replica's feed, so that vbias falls while ct sits above the target, was tried on the schematic (hand runs of the start-up decks and of a deck that starts ln at band 7 and vtune 0.9 V and steps the tail to lp at 150 ns, with a copy of signoff/lavco.toml that simulates the schematic of lavco_core). None of the attempts is kept.

Attempt 1 compared ct with a 0.27 V target on an lv PMOS pair and took twice the target side's current from vbias, with 6 pF on vbias as the dominant pole. In ln at slow_cold and band 4 ct settled at 0.28 V within 80 ns and the smallest drain-to-source voltage rose from 0.06 to 0.46 V. With the target at 0.36 V, at slow_cold, band 7 and vtune 0.9 V the error pair's sources reached vdd once ct passed about 0.45 V at 1.08 V, so the loop lost its gain where the carrier is largest, and the tune run there still gave 0.065 V in ln. The lower ct also cost the tail current, since the segments' drains followed it (1.87 mA in lp at slow_hot against the 1.89 mA row).

Attempt 2 sensed half of ct through an rppd divider, which kept the error pair in saturation, with a 0.18 V target, a 90 uA tail and three times the target side's current, on 10 pF. After the start-up overshoot the loop pulled vbias past its target, and at fast_hot ct fell to 0.02 V, the tail left saturation and the carrier died at 100 ns, started again and died again. At slow_cold the step from ln to lp stopped the carrier.

Attempt 3 cut the loop's tail to 30 uA. The carrier survived the step, but at slow_cold ct was still at 0.41 V 150 ns after enable, and at fast_hot the step took the carrier to 317 mV and ct to 0.13 V before it recovered over 50 ns.

The cause is common to all three. Below the replica's level the pair carries the tail current only while the carrier is large, and the tank's envelope follows a change of current within a few nanoseconds, far faster than a loop that must filter the carrier's second harmonic. A fall of the carrier then takes ct down, the tail into triode and the carrier further down. A loop on the tail current, which leaves the gate bias at the replica's level, does not have this hazard and is the next step for the triode rows.

Source spirals and the carrier
------------------------------

With LS at 0.16 nH each source swings 0.28 of its own drain, so the sources never go below ground and the drain's trough meets the pair's triode edge first. The carrier per side falls roughly as 1 - n for the same current, because the source spiral returns part of the pair's power: at slow_cold in ln and band 4 the drain carrier was 716, 498 and 371 mV per side with LS at 0.16, 0.5 and 0.7 nH, and the smallest drain-to-source voltage 0.06, 0.28 and 0.45 V (hand runs of startup_ln on the extracted core with the coil file changed). With LS at 0.35 nH the lp carrier at slow_hot, band 0 and vtune 0.2 V fell to 158 mV per side and the buffer there to 277 mVpp (tune bench on the schematic). With LS at 0.25 nH and the buffer's input ratio raised from 0.3 to 0.4, the tune bench on the extracted core at slow_hot kept every row, with 196 mV per side and 462 mVpp from the buffer at band 0 in lp, and the model bench gave pn_ln -109.3 dBc/Hz at typical and -107.5 dBc/Hz at slow_cold against -104.9 and -104.7 (`signoff sim signoff/lavco.toml` of the tune and model benches, with the coil file and buffer changed, on the extraction of the present core). That change is part of the revision below.

Revised bias and control chain
------------------------------

The core was revised and drawn again (422.5 by 522.9 um, clean in DRC and LVS). LS is 0.25 nH and the buffer ratio 0.4 as above. The tail switches take their gates from a level under vdd, a diode-connected switch copy on 10 kohm fed from pref, so that each switch holds its segments' drains near 0.27 V while ct moves. Every pin filter is followed by hv stages only, and the bank's drivers are hv up to the switch gate lines, because an hv stage kicks its output 45 to 70 mV past its rails at an input edge. Each segment group's gate line sits behind 300 kohm with a wide lv bypass that holds it on its diode for about 240 ns after its switch closes, since the segments' channel charge lifts the line by about 50 mV when they leave the triode region. The buffer's reference is switched at its PMOS feed, and its load rail carries a 60 uA bleed.

Its first full run (`signoff run signoff/lavco.toml` on its extraction, with 100 kohm line filters) met triode_margin_lp at every corner, pn_ln at fast_hot and stress_lv at fast_hot, but the tune bench read the bands out of order at every corner: at typical in ln at vtune 0.2 V band 1 read 2.2443 GHz against 2.2313 GHz for band 0, so no overlap was given. At slow_hot the lp carrier at band 4 was 134 mV per side. The revision was then held back.

The cause was the bank's hv drivers, sized like the lv stages they replaced. A transient of lavco_tune alone at ss, -40 C and 1.08 V with the drains at vdd and every bit stepped at 10 ns showed it: the first stage (0.5 um on 1 um) took 8 ns to move gate0, and the hold driver's 2 um hv PMOS, with 0.3 to 0.4 V of drive, lifted hold0 to only 0.34 V by 49 ns, so an opened bank's nodes stayed near 0.25 V instead of vdd and its switch still loaded the tank. With the lv drivers the same run had lifted the nodes to 1.04 V by 35 ns. Every stage is now sized for that corner, the first stage at 0.45 um, the drivers four times and the hold drivers and gate pull-ups eight and four times wider, in fingers of at most 8 um; the same transient then lifted the nodes to 1.02 V by 35 ns and closed the switch as fast as the lv drivers had. The tune bench on the redrawn extraction read every band in order at all four corners, with the low edge at most 2.2920 GHz (fast_hot), the high edge at least 2.6537 GHz (slow_cold), an overlap of at least 53.9 MHz and the lp carrier at least 190.9 mV per side at slow_hot (`signoff sim signoff/lavco.toml tune` at each corner on the circuits of this revision).

On the same circuits the single-bench runs gave triode_margin_lp 0.267 V at slow_cold, triode_margin_ln 0.083 V at slow_cold and 0.167 V at typical (against 0.055 and 0.100 V before), stress_lv 1.32 V at fast_hot, stress_lv_fast_cold 1.438 V (the varactor's gate, against 1.515 V), and pn_ln -111.2 dBc/Hz at typical, -111.5 at slow_cold and -111.5 at slow_hot, where the filter resistors' own noise now shares the core current's term. mode_change_floor stays short, 0.963 to 0.983 (section Carrier settling after enable and at a mode change). The model bench's transients run to 180 ns, since its ln amplitude at slow_hot still moved by 1% in 10 ns at 150 ns.

Amplitude loop on the ln segments, not kept
-------------------------------------------

A first amplitude loop was built on the schematic and not drawn. Two hv followers read the pair's gates into a 0.2 pF peak node, a third reads vbias as the replica, and 5 uA across 60 kohm sets the target between them. An lv PMOS pair in weak inversion steers the ln reference's 25 uA feed between its diode and a mirror that pulls the same current back out of it, and the loop is switched off outside ln, so each enable and mode change starts at the mode's full current. At slow_cold in ln it trimmed the core current from 2.95 to 2.08 mA and the carrier from 690 to 508 mV per side, and vds_min rose from 0.088 to 0.249 V. The mode change floor at typical went from 0.995 to 0.996 on the schematic, and no limit cycle was seen after a vtune step from 0.2 to 0.9 V at slow_cold or fast_hot (start-up and loop benches on the schematic, `signoff sim --schematic` of a copy of signoff/lavco.toml with the loop's bench added). It was not kept for four reasons. The core current then leaves the 2.7 to 3.3 mA of core_current_ln at slow_cold (2.08 mA) and fast_hot (2.53 mA). At band 7 and slow_cold the carrier stays near 635 mV per side with the ln segments fully off, so triode_margin_tune_ln is not met by a trim of the ln segments alone. The loop acts through the ln line's 300 kohm filter, so once the bypass opens its bandwidth falls near 0.1 MHz, a state that no bench reaches. And every bench that holds the core ran about 8% longer, which takes CI over its CPU budget. Its noise reaches ct as 19.8 pA per root hertz at 1 MHz at typical, against 67.4 pA per root hertz from the lp branch, mostly the lp line's filter resistors (.noise of the references, filters, segments and loop at the operating point).

Varactor gate at the cold crossing
----------------------------------

With the stress runs at band 7 and vtune 0.9 V, the lv varactor's gate reached 1.515 V over the substrate at ff, -40 C and 1.32 V, about 10 ns after enable in ln, where the carrier overshoots. Its gate sits at vvar and takes 0.41 to 0.60 of the drain swing through its 1.1 pF coupling capacitor. A lower vvar alone lowers the peak by only about 0.67 V per volt, because the varactor turns on at the top of the swing, and 0.3 V less still left 1.33 V with 37 to 44% of the tuning range lost. A smaller coupling capacitor or a larger load capacitor cost the band edges as much. A varactor of 1000 um instead of 230 um behind the same coupling capacitor, with vvar 90 mV lower and without the 0.24 pF fixed capacitors, took the peak to 1.242 V on the schematic, with the band edges 9 to 23 MHz lower and a positive overlap at slow_cold and fast_hot, but the tuning gain at band 4 rose from 242 to 269 MHz/V at typical (stress and tune benches with a copy of signoff/lavco.toml that simulates the schematic of lavco_core). That run also showed the buffer's input pair at 1.465 V from gate to substrate at the same crossing, behind the varactor, with its input ratio raised from 0.3 to 0.4. The larger varactor is not drawn. On the revised core (section Revised bias and control chain) the peak is 1.438 V, with the carrier at ff, -40 C, band 7 and vtune 0.9 V at 911 mV per side against 970 mV with the smaller source spirals (stress command at the crossing on the circuits of this revision), and stress_lv_fast_cold stays on signoff/pending.

CI over its CPU budget
----------------------

The first CI run of the revised core took 241 minutes of CPU (36.6 minutes of wall time on 8 cores, on an earlier commit of the same circuits that is not in this history), over the 200 minutes that CI's 120 minutes allow on a 2-core machine. The extracted core had grown with the revised bias, every deck ran at a 5 ps step, and the stress command ran three Gear transients at reltol 1e-4 at each of its two conditions. Timed one bench at one corner at a time with `/usr/bin/time` on the circuits of commit 6f27b3c, the stress command took 2142 s for both conditions, the model bench 431 s, startup_ln 153 s and mode_change 257 s at 5 ps, and a hand run of the tune deck at typical alone had taken about 900 s at 5 ps against 505 s at 10 ps. The decks now run at a 10 ps step, checked against a 1 ps reference run (README, section Simulation settings): the tune bench then took 679 to 759 s per corner, pushing 335 s, mode_change 161 s and each start-up run 104 to 118 s. Band 7's stress run now also holds the band step that had a run of its own, with the same peaks, and the stress command took 1280 s. reltol 1e-3 on the stress command would have saved about 600 s more, but it read the peaks up to 10 mV lower, so it was not taken.

The CI run of commit 3006c65 (`.ci/run` on a fresh clone with an empty HOME) then took 238 minutes of CPU and 40.0 minutes of wall time. The decks' work had fallen, but the model and stress commands ran four and two ngspice decks at a time beside signoff's eight jobs, and the machine held more threads than cores: the model bench's decks took 830 to 1144 s of CPU per corner against 431 s at typical in a run of the bench beside fewer threads than cores. The commands now run their decks one at a time. The CI run of commit 8138018 then took 222 minutes of CPU and 50.6 minutes of wall time, with the model bench at 439 to 556 s per corner; the planted source-port fault ran the model bench at all four corners again, about 33 minutes judged from the bench's CPU time per corner in the same run. That fault is now judged on model_amplitude_ln_typical, the same figure and limit as model_amplitude_ln at typical alone. Every transient now factors its matrix with KLU, which cut a start-up run's CPU time by a third with the same figures (README, section Simulation settings), and the core's own start-up in signoff/lavco_core.toml runs at the decks' step and tolerance. The CI run of commit 1b3cd59 took 122 minutes of CPU and 27.0 minutes of wall time, and the stress command there kept its reltol of 1e-4 (README, section Simulation settings).

Slow noise read at the idle bias
--------------------------------

The model bench took the core current's noise from .noise at ngspice's DC solution with the tail on. There the pair carries the whole tail current at DC, ct sits one gate-source voltage under vbias (0.17 to 0.31 V in ln) and the tail's switches are in triode, so they pass little of the segments' and their gate lines' noise. In oscillation ct sits at 0.36 to 0.62 V, and the tail passes that noise at full gain. At typical in ln the tail's noise at 1 MHz was 90 pA/rtHz into a hold at ct's DC level and 135 pA/rtHz with ct held at its mean in oscillation (hand .noise runs of the model bench's decks), so pn_ln read as met where it was missed.

The model bench now takes every slow noise with ct, and the pair's gates where they are not the output, held at their means over the last 20 ns of its own base transient, and it gives the pair's gate bias a term of its own, from the gates' common noise and a fourth transient per mode with the gates' mean about 20 mV lower. On the previous circuits it read pn_ln at -108.7 dBc/Hz at slow_cold, -109.0 at typical, -111.5 at slow_hot and -109.7 at fast_hot (`signoff sim signoff/lavco.toml model` at each corner on the circuits of commit 161c4c7, with a draft of its model bench that drew a fixed 1.5 uA from each gate, where the commit sizes 1.51 uA at typical from the .dc). The core current's noise was 106 to 135 pA/rtHz in ln. At typical in ln 110 of its 135 pA/rtHz came from the switch level, whose noise (pref's diode and copy, the level's PMOS, diode and 10 kohm) moves the switches' gates, and in oscillation the switches pass it to the segments' drains, which carry about 1 mS of output conductance. The lp line's two 150 kohm resistors gave 59 pA/rtHz. The gates' common noise was 29 nV/rtHz at typical and 70 nV/rtHz at fast_hot, the noise of the replica's PMOS feed and of pref on vbias, which the operating point's .dc put at 4.1 kohm at typical (13.2 kohm at each gate with both gates drawing, through its 5 kohm feed), and through a gate-bias gain of -40 MHz/V it gave -114.3 dBc/Hz at fast_hot (.noise of the model bench's decks with each generator listed).

Attempt 1 put 300 kohm between the switch level's diode and its 4 pF, and 200 kohm with 5 pF of cap_cmim between the replica and the feeds. The noise fell to 75 pA/rtHz and 6.8 nV/rtHz at typical in ln, but charging the lp switch's gate line at enable drooped the level by 88 mV, which recovers with a time constant of about 1.3 us, and the step to ln left it 18 mV lower again. The core current read 2.6% low at 200 ns, and mode_change_floor fell from 0.983 to 0.978 at typical (hand runs of the startup_ln and mode_change decks that `signoff sim` wrote at typical, with the extracted netlist so edited).

Attempt 2 used lv NMOS gates as the capacitors, 20 pF on the level behind 50 kohm and 10 pF on vbias behind 100 kohm, which droops the level by 18 mV at enable. The floor read 0.986 and pn_ln -111.4 to -112.4 dBc/Hz at the four corners (same hand runs, and the model bench on the edited netlist). But the thin oxide leaks: vbias sat 12.6 mV low at typical, and an .op of one 100 um2 device at the fast corner and 105 C read 38 nA of gate current at 0.85 V and 250 nA at 1.2 V, so the filtered levels would move by tens of millivolts with process and temperature. It was not kept.

The filters now use thick-oxide gates, 10 pF of sg13_hv_nmos on each node behind 100 kohm, which have no gate current, with the level's 4 pF of cap_cmim and vbias's 0.5 pF kept. At typical the level droops by 27 mV at enable and vbias by 8 mV (hand run of the startup_ln deck with both saved). On the redrawn extraction pn_ln reads -112.4 dBc/Hz at typical, -112.3 at slow_cold, -111.4 at slow_hot and -111.7 at fast_hot, the core current's noise 59.9 to 73.6 pA/rtHz in ln and 50.3 to 63.5 pA/rtHz in lp, and the gates' common noise 5.8 to 10.3 nV/rtHz (`signoff sim signoff/lavco.toml model` at each corner). What is left of the core current's noise is mostly the lp line's filter resistors. On the same circuits startup_ln read 2.984 mA of core current against 2.994 mA at typical, mode_change_floor 0.985 at typical and 0.964 at slow_hot against 0.983 and 0.963, and pushing_below_kvco 0.419 at slow_cold against 0.497 (`signoff sim` of each bench). The core grew from 422.5 by 522.9 um to 427.3 by 581.5 um.

Buffer reference under vss at enable
------------------------------------

At fast_hot the stress command read 1.32035 V from drain to n-well on the lv PMOS that switches the buffer's reference feed into nbuf, at 6.59 ns, 1.6 ns after en rose (`signoff sim signoff/lavco.toml stress --corner fast_hot` on commit 50c5c1e). While the block was disabled nbuf rested on vss through its lv NMOS pull-down. As en_low fell at enable, it coupled through the gate-drain capacitance of both switches into nbuf while the pull-down was still on and the PMOS not yet, and nbuf dipped 0.6 mV from its rest, to 0.4 mV under vss, while vdd stood at 1.31995 V behind the supply's 0.2 ohm. At this corner every lv device whose terminals span the rails sits at the limit in steady state, so any dip under vss on such a node passes it. The command printed its figures with four significant digits, so 1.32035 was printed as 1.32 and judged met; it now prints six.

The pull-down's source now sits on logic_low, 0.1 V over vss, the rail that the hv stages driving lv gates already run from, so nbuf rests there while disabled and the same dip leaves the PMOS 1.22 V from drain to n-well. At fast_hot the largest lv figure is now 1.30949 V, the buffer's input NMOS from drain to substrate at the end of the run, and no lv pair came within 10 mV of the limit at any edge of en, mode or the band bits (the same command on the extraction of the rerouted core, and the same run's raw files read for every lv pair over 1.305 V). With en low at fast_hot the block now draws 3 uA more, the leakage of the devices that nbuf drives at 0.1 V of gate: an .op of the stress deck read 257.4 uA of supply current against 254.3 uA with nbuf on vss. The pull-down's gate-source capacitance now couples en_low's fall into logic_low, 1.4 mV at typical, which lowers en_low's low level by as much for some tens of nanoseconds. At 200 ns after enable in ln at typical the switch gate line sat 5 mV lower and the core current 10 uA lower (2.974 against 2.984 mA), and t90 read 12.73 against 12.51 ns (`signoff sim` of startup_ln at typical on this circuit and on commit 50c5c1e, and the same decks run again with the bias nodes saved). triode_margin_ln read 0.0861 V at slow_cold against 0.0862, and mode_change_floor 0.9851 at typical and 0.9639 at slow_hot against 0.9851 and 0.9643 (`signoff sim` of each bench). The core's area did not change, and it is clean in DRC and LVS.

False operating point on a mismatch sample
------------------------------------------

In the CI run of commit 69785cc the fifth mismatch sample of startup_lp at typical stopped at its first time step. ngspice's plain Newton solve of the operating point had settled on a false point, with band1's filter node at -5.4e14 V behind its rppd and a flood of the resistor model's vmax warnings, where that node sits at 0 V. Rerouting the nbuf pull-down had changed the order in which the extraction lists its devices, and ngspice takes its mismatch draws in the netlist's order, so the sample most likely met different draws than before; the earlier draws were not run again to show it. The decks that include benches/lavco_bench.inc now skip the plain solve and start from gmin stepping (`.options noopiter`), which is how 26 of that run's 31 deck runs had found their points anyway. The same deck with the option ran to its end, and `signoff sim` of startup_lp at typical ran all five samples (README, section Simulation settings).
