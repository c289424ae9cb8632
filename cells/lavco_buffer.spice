.subckt lavco_buffer vdd vss inp inn nbuf outp outn

* input dividers
xcsp inp gp cap_cmim w=8.1u l=8.1u $ 0.1 pF series, 0.07 pF seen by the tank
xcsn inn gn cap_cmim w=8.1u l=8.1u $ as xcsp
xcgp gp vss cap_cmim w=8.5u l=8.5u $ 0.11 pF, ratio 0.4 holds a 0.9 V tank peak to 0.36 V
xcgn gn vss cap_cmim w=8.5u l=8.5u $ as xcgp
xwgp gp vss cparasitic c=2f $ estimated gate route
xwgn gn vss cparasitic c=2f $ estimated gate route

* gate feed
xrgp bias gp vss rppd w=0.5u l=19u $ 10 kohm, 30 times the divider impedance at 2.4 GHz
xrgn bias gn vss rppd w=0.5u l=19u $ as xrgp

* bias replica
xnref pref nbuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ one nbuf unit, 50 uA, in weak inversion with nbuf at 0.1 V
xpref pref pref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 50 uA at 3 uA/um, vsg near 0.6 V
xpout bias pref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 25 uA, still near saturation with 0.15 V vsd
xnrep bias bias tailrep vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ one pair finger at the pair's current density
xrtail tailrep vss vss rppd w=0.5u l=19u $ 10 kohm, puts the tail node near 0.25 V

* The gate bias is ground referenced so that the gate peak stays under 1.32 V
* at 1.32 V supply, and the loads hang from a rail 60 mV below vdd because
* the gate-drain capacitance otherwise kicks the drain of an off device above vdd.

* load rail
xrtop vdd rail vss rppd w=4u l=1.95u $ 150 ohm, 95 mV drop at the tail current
* the carrier's collapse at disable kicks the outputs through the pair's gate-drain
* capacitance, 4 mV over vdd at fast_hot without the bleed, which keeps the rail 9 mV under it
xrbleed rail vss vss rppd w=0.5u l=40u $ 20 kohm, 60 uA
xctop rail vss cap_cmim w=14u l=14u $ 0.3 pF, holds the rail at the second harmonic

* pair and loads
xnp outn gp tail vss sg13_lv_nmos w=18u l=0.13u ng=12 $ 0.29 mA, 16 uA/um, gm/ID 11
xnn outp gn tail vss sg13_lv_nmos w=18u l=0.13u ng=12 $ as xnp
xrlp rail outp vss rppd w=2u l=6.8u $ 900 ohm, 0.26 V drop, gain 0.6 from the tank into the divider
xrln rail outn vss rppd w=2u l=6.8u $ as xrlp
xwop outp vss cparasitic c=10f $ estimated route to the divider
xwon outn vss cparasitic c=10f $ estimated route to the divider

* tail mirror
xtail tail nbuf vss vss sg13_lv_nmos w=26u l=0.5u ng=13 $ 13 nbuf units, 0.57 mA at the 0.25 V tail node

.ends
