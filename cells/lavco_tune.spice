.subckt lavco_tune vdd vss dp dn vtune vvar band2 band1 band0

* varactor pair
* lv varactors, for a capacitance ratio near 4 in less area than hv devices. The coupling
* capacitor and the gate load pass 0.42 to 0.65 of the drain swing to the gate, which
* still takes the gate 1.405 V over the substrate in the start-up overshoot at ff, -40 C
xcvp dp varp cap_cmim w=27u l=27u $ 1.1 pF
xcvn dn varn cap_cmim w=27u l=27u $ 1.1 pF
xclp varp vss cap_cmim w=12.9u l=12.9u $ 0.25 pF
xcln varn vss cap_cmim w=12.9u l=12.9u $ 0.25 pF
* fixed tank capacitance
* the kit's pre-layout device cards carry estimated overlap and fringe capacitance that the
* extracted core does not (pre_layout=0), which put every band 5.5% higher on the extraction;
* 0.24 pF a side centres the bands on the extracted core again
xctp dp vss cap_cmim w=12.6u l=12.6u $ 0.24 pF
xctn dn vss cap_cmim w=12.6u l=12.6u $ 0.24 pF
* each feed's own noise moves its varactor; 2.5 kohm keeps it under the vtune line's and
* costs the tank about 5% of its Q
xrvp vvar varp vss rppd w=0.5u l=5u $ 2.5 kohm
xrvn vvar varn vss rppd w=0.5u l=5u $ 2.5 kohm
xvarp vtune varp vtune vss sg13_lv_nmos w=230u l=0.5u ng=46 $ 0.33 to 1.35 pF
xvarn vtune varn vtune vss sg13_lv_nmos w=230u l=0.5u ng=46 $ 0.33 to 1.35 pF

* pin filters
* a 100 ps pin edge couples through the first stage's gate-drain capacitance into its
* output, so each pin reaches it through about 0.5 ns of RC
xfb0 band0 band0_slow vss rppd w=0.5u l=20u $ 10 kohm
xfb1 band1 band1_slow vss rppd w=0.5u l=20u $ 10 kohm
xfb2 band2 band2_slow vss rppd w=0.5u l=20u $ 10 kohm
xcf0 band0_slow vss cap_cmim w=6u l=6u $ 55 fF
xcf1 band1_slow vss cap_cmim w=6u l=6u $ 55 fF
xcf2 band2_slow vss cap_cmim w=6u l=6u $ 55 fF

* bit drivers
* the pin filter nodes are high-impedance victims of any wiring that crosses them, so
* they meet only thick-oxide gates, and every stage up to the switch gate lines is hv, since
* an hv stage kicks its output 30 to 70 mV past the rails at each edge
xb0p band0_inverted band0_slow vdd vdd sg13_hv_pmos w=4u l=0.45u $ sized with the other stages for a 1.08 V supply at -40 C, where the hv threshold leaves 0.3 to 0.4 V of drive
xb0n band0_inverted band0_slow vss vss sg13_hv_nmos w=2u l=0.45u $ as the PMOS
xc0p band0_driven band0_inverted vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ keeps the driver's polarity
xc0n band0_driven band0_inverted vss vss sg13_hv_nmos w=8u l=0.45u $ keeps the driver's polarity
xcd0 band0_driven vss cap_cmim w=3.7u l=3.7u $ 20 fF edge load, which slows this node toward bit 2's, whose node carries its wider driver's gate instead
xb1p band1_inverted band1_slow vdd vdd sg13_hv_pmos w=4u l=0.45u $ as bit 0
xb1n band1_inverted band1_slow vss vss sg13_hv_nmos w=2u l=0.45u $ as bit 0
xc1p band1_driven band1_inverted vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ as bit 0
xc1n band1_driven band1_inverted vss vss sg13_hv_nmos w=8u l=0.45u $ as bit 0
xcd1 band1_driven vss cap_cmim w=3.7u l=3.7u $ as bit 0
xb2p band2_inverted band2_slow vdd vdd sg13_hv_pmos w=4u l=0.45u $ as bit 0
xb2n band2_inverted band2_slow vss vss sg13_hv_nmos w=2u l=0.45u $ as bit 0
xc2p band2_driven band2_inverted vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ as bit 0, loaded by its own driver's gate
xc2n band2_driven band2_inverted vss vss sg13_hv_nmos w=8u l=0.45u $ as bit 0, loaded by its own driver's gate

xi0p gate0 band0_driven vdd vdd sg13_hv_pmos w=8u l=0.45u $ hv, since a lifted gate line then meets only thick oxide; the gate line's rppd sets the edge
xi0n gate0 band0_driven vss vss sg13_hv_nmos w=4u l=0.45u $ drives the gate line, the hold driver and the edge load
xo0p hold0 gate0 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ hv, since its output kicks a few mV past the rails at each edge; wide, since it lifts the bank nodes through 10 kohm and the hv PMOS has 0.3 to 0.4 V of drive at slow_cold
xo0n hold0 gate0 vss vss sg13_hv_nmos w=8u l=0.45u $ drives the bias resistors and the pull-up's gate
xi1p gate1 band1_driven vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ twice bit 0
xi1n gate1 band1_driven vss vss sg13_hv_nmos w=8u l=0.45u $ twice bit 0
xo1p hold1 gate1 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ as bit 0
xo1n hold1 gate1 vss vss sg13_hv_nmos w=8u l=0.45u $ as bit 0
xi2p gate2 band2_driven vdd vdd sg13_hv_pmos w=32u l=0.45u ng=4 $ four times bit 0
xi2n gate2 band2_driven vss vss sg13_hv_nmos w=16u l=0.45u ng=2 $ four times bit 0
xo2p hold2 gate2 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ as bit 0
xo2n hold2 gate2 vss vss sg13_hv_nmos w=8u l=0.45u $ as bit 0

* edge loads
* an input edge couples through a driver's gate-drain capacitance and lifts its output
* above vdd, so every driver output carries a small load
xcg0 gate0 vss cap_cmim w=6u l=6u $ 55 fF
xcg1 gate1 vss cap_cmim w=8.5u l=8.5u $ 110 fF, twice bit 0 for twice the driver
xcg2 gate2 vss cap_cmim w=12u l=12u $ 220 fF, four times bit 0 for four times the driver
xch0 hold0 vss cap_cmim w=6u l=6u $ 55 fF
xch1 hold1 vss cap_cmim w=6u l=6u $ 55 fF
xch2 hold2 vss cap_cmim w=6u l=6u $ 55 fF

* switch gate lines
* a switch opens about 6 ns after its hold resistors start to lift the bank nodes, so a
* node that was at 0 V while shorted is already off the substrate when it starts to swing.
* it closes through a pull-up that the hold driver turns on, within about 1 ns
xg0 gate0 switch0 vss rppd w=0.5u l=80u $ 40 kohm on 0.15 pF of gate
xg1 gate1 switch1 vss rppd w=0.5u l=40u $ 20 kohm on 0.3 pF of gate
xg2 gate2 switch2 vss rppd w=0.5u l=20u $ 10 kohm on 0.6 pF of gate
xu0 switch0 hold0 vdd vdd sg13_hv_pmos w=8u l=0.45u $ 2 kohm near vdd at typical, 3 kohm at slow_cold; hv, since an open switch's gate follows the tank by about 30 mV
xu1 switch1 hold1 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ twice bit 0
xu2 switch2 hold2 vdd vdd sg13_hv_pmos w=32u l=0.45u ng=4 $ four times bit 0

* switched bank
* a set bit opens its switch, so a higher code gives a higher frequency
xc0p dp bank0p cap_cmim w=10.16u l=10.16u $ 0.155 pF
xc0n dn bank0n cap_cmim w=10.16u l=10.16u $ 0.155 pF
xs0 bank0p switch0 bank0n vss sg13_hv_nmos w=10u l=0.45u ng=1 m=15 $ 31 ohm at 1.2 V gate drive, single fingers as drawn
xr0p hold0 bank0p vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
xr0n hold0 bank0n vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
* a closing switch conducts only once its nodes fall from vdd, so each node has its own
* pull-down on the switch gate, which settles the bank within about 2 ns
xd0p bank0p switch0 vss vss sg13_hv_nmos w=2u l=0.45u $ 2.2 kohm at typical, 2.5 kohm at slow_cold
xd0n bank0n switch0 vss vss sg13_hv_nmos w=2u l=0.45u $ 2.2 kohm at typical, 2.5 kohm at slow_cold

xc1pa dp bank1p cap_cmim w=10.16u l=10.16u $ two units
xc1pb dp bank1p cap_cmim w=10.16u l=10.16u $ two units
xc1na dn bank1n cap_cmim w=10.16u l=10.16u $ two units
xc1nb dn bank1n cap_cmim w=10.16u l=10.16u $ two units
xs1 bank1p switch1 bank1n vss sg13_hv_nmos w=10u l=0.45u ng=1 m=30 $ twice bit 0
xr1p hold1 bank1p vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
xr1n hold1 bank1n vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
xd1p bank1p switch1 vss vss sg13_hv_nmos w=4u l=0.45u $ twice bit 0
xd1n bank1n switch1 vss vss sg13_hv_nmos w=4u l=0.45u $ twice bit 0

xc2pa dp bank2p cap_cmim w=10.16u l=10.16u $ four units
xc2pb dp bank2p cap_cmim w=10.16u l=10.16u $ four units
xc2pc dp bank2p cap_cmim w=10.16u l=10.16u $ four units
xc2pd dp bank2p cap_cmim w=10.16u l=10.16u $ four units
xc2na dn bank2n cap_cmim w=10.16u l=10.16u $ four units
xc2nb dn bank2n cap_cmim w=10.16u l=10.16u $ four units
xc2nc dn bank2n cap_cmim w=10.16u l=10.16u $ four units
xc2nd dn bank2n cap_cmim w=10.16u l=10.16u $ four units
xs2 bank2p switch2 bank2n vss sg13_hv_nmos w=10u l=0.45u ng=1 m=60 $ four times bit 0
xr2p hold2 bank2p vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
xr2n hold2 bank2n vss rppd w=0.5u l=40u $ 20 kohm, holds the open nodes at vdd
xd2p bank2p switch2 vss vss sg13_hv_nmos w=8u l=0.45u $ four times bit 0
xd2n bank2n switch2 vss vss sg13_hv_nmos w=8u l=0.45u $ four times bit 0

.ends lavco_tune
