.subckt lavco_bias vdd vss en mode iref ct gp gn dp dn vvar nbuf

* pin filters
* a 100 ps pin edge couples through the first stage's gate-drain capacitance into its
* output, so each pin reaches it through about 0.8 ns of RC
xfen en en_slow vss rppd w=0.5u l=20u $ 10 kohm
xfmo mode mode_slow vss rppd w=0.5u l=20u $ 10 kohm
xcfen en_slow vss cap_cmim w=6u l=6u $ 55 fF
xcfmo mode_slow vss cap_cmim w=6u l=6u $ 55 fF

* logic rails
* an hv stage kicks its output 30 to 70 mV past its rails through its gate-drain
* capacitance at each input edge, so the hv stages that drive lv gates run 0.1 V inside
* the supply
xrlogic_high vdd logic_high vss rppd w=0.5u l=16u $ 8 kohm, 0.1 V at 1.32 V
xrlogic logic_high logic_low vss rppd w=0.5u l=180u $ 90 kohm, 12 uA
xrlogic_low logic_low vss vss rppd w=0.5u l=16u $ 8 kohm, 0.1 V at 1.32 V
xclogic_high logic_high vss cap_cmim w=37u l=37u $ 2 pF, 30 mV for an enable edge
xclogic_low logic_low vss cap_cmim w=37u l=37u $ 2 pF, 30 mV for an enable edge

* control buffers
* the pin filter nodes are high-impedance victims of any wiring that crosses them, so
* they meet only thick-oxide gates
xenlp en_low en_slow logic_high logic_high sg13_hv_pmos w=2u l=0.45u $ holds en_low while disabled
xenln en_low en_slow logic_low vss sg13_hv_nmos w=8u l=0.45u $ pulls en_low down within 0.5 ns at slow_cold
xenhp en_high en_low switch_level switch_level sg13_lv_pmos w=8u l=0.13u $ charges the lp switch gate, 0.4 pF, from the level
xenhn en_high en_low vss vss sg13_lv_nmos w=4u l=0.13u

* ln enable
xlnap ln_off en_slow logic_high logic_high sg13_hv_pmos w=4u l=0.45u $ lifts ln_off within 4 ns at slow_cold
xlnbp ln_off mode_slow logic_high logic_high sg13_hv_pmos w=4u l=0.45u $ as xlnap
xlnan ln_off en_slow ln_stack vss sg13_hv_nmos w=4u l=0.45u $ a slow fall, since ln_off steps the buffer's reference
xlnbn ln_stack mode_slow logic_low vss sg13_hv_nmos w=4u l=0.45u $ as xlnan
xlnhp ln_on ln_off switch_level switch_level sg13_lv_pmos w=8u l=0.13u $ charges the ln switch gate, 0.2 pF, from the level
xlnhn ln_on ln_off vss vss sg13_lv_nmos w=4u l=0.13u

* switch gate level
* the tail switches' gates sit on a level under vdd, so in oscillation each switch is a
* cascode that holds its segments' drains near 0.27 V while ct moves, and ct's steps
* coupled through a switch's channel leave its gate line inside the rails
xpswitch switch_raw pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA, a copy of xpref
xswitch switch_raw switch_raw switch_source vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 12.5 uA/um, the switches' density
xrswitch switch_source vss vss rppd w=0.5u l=20u $ 10 kohm, 0.26 V, 30 mV across the lp switch at 0.2 V of ct
* a switch's gate noise moves its segments' drains, and they pass it on through their output
* conductance of about 1 mS, so the level is filtered near 110 kHz. Its capacitors also feed the
* gate lines' charge at enable, which droops the level by 27 mV at typical for a few microseconds
xflevel1 switch_raw level_mid vss rppd w=0.5u l=100u $ 50 kohm
xflevel2 level_mid switch_level vss rppd w=0.5u l=100u $ 50 kohm
xcswitch switch_level vss cap_cmim w=52u l=52u $ 4 pF
xclevel vss switch_level vss vss sg13_hv_nmos w=256u l=10u ng=8 $ 10 pF of thick-oxide gate, no gate leakage

* references
* each drain switch's edge couples through the segments' gate-drain capacitance into their
* gate line, which its diode recovers over about 30 ns. The ln segments therefore have a
* line of their own, fed from a PMOS copy of iref, so that switching them leaves the lp
* segments' line alone. A larger capacitor on a line cuts its step but slows its recovery
xref iref iref vss vss sg13_lv_nmos w=20u l=2u ng=2 $ tail unit, 50 uA at 2.5 uA/um
xcref iref vss cap_cmim w=26u l=26u $ 1 pF
xlnref ln_ref ln_ref vss vss sg13_lv_nmos w=10u l=2u ng=1 $ one unit, 2.2 uA/um
xplnref ln_ref pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA, a whole copy of pref, since the switch level holds every segment's drain at 0.27 V
xclnref ln_ref vss cap_cmim w=26u l=26u $ 1 pF

* tail sink
* the segment gates stay on their references in every state and the segments switch in
* their drains, so no mode or enable edge switches a mirror gate. At 2.5 uA/um and 2 um
* a segment carries 93% of its unit at 0.2 V of drain and 107% at 0.6 V
xtaillp tail_lp lp_gate vss vss sg13_lv_nmos w=840u l=2u ng=84 $ 42 units, 2.1 mA
xtailln tail_ln ln_gate vss vss sg13_lv_nmos w=360u l=2u ng=36 $ 18 units, 0.9 mA more in ln
xswlp ct en_high tail_lp vss sg13_lv_nmos w=180u l=0.13u ng=36 $ 11.7 uA/um at 2.1 mA
xswln ct ln_on tail_ln vss sg13_lv_nmos w=80u l=0.13u ng=16 $ 11.3 uA/um at 0.9 mA
xctp ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground
xctn ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground

* segment gate filters
* the references' own noise reaches the core current through the segments and, through
* the current pushing, the phase. 300 kohm with the gates puts each line's corner
* near 40 kHz, where the resistors' own noise falls as 1/f above it. Each line is bypassed for about 240 ns after its switch closes, because the
* segments then leave the triode region and their channel charge lifts the line by 50 mV
xflp1 iref lp_mid vss rppd w=0.5u l=300u $ 150 kohm
xflp2 lp_mid lp_gate vss rppd w=0.5u l=300u $ 150 kohm, 14 pF of segment gates behind it
xfln1 ln_ref ln_mid vss rppd w=0.5u l=300u $ 150 kohm
xfln2 ln_mid ln_gate vss rppd w=0.5u l=300u $ 150 kohm
xcln_gate ln_gate vss cap_cmim w=57.7u l=57.7u $ 5 pF with 6 pF of segment gates
xblp iref bypass_lp lp_gate vss sg13_lv_nmos w=160u l=0.13u ng=32 $ lv, since an hv device on 0.4 V of source does not turn on; near its threshold at slow_cold, so it is wide
xbln ln_ref bypass_ln ln_gate vss sg13_lv_nmos w=80u l=0.13u ng=16 $ as xblp, for half the gate area
* bypass gates follow the disable and ln-off levels through 600 ns, so each bypass opens
* slowly, about 240 ns after its switch closes, and its channel charge leaves it gradually
xdlp en_low bypass_lp vss rppd w=0.5u l=300u $ 150 kohm
xcdlp bypass_lp vss cap_cmim w=52u l=52u $ 4 pF
xdln ln_off bypass_ln vss rppd w=0.5u l=300u $ 150 kohm
xcdln bypass_ln vss cap_cmim w=52u l=52u $ 4 pF

* pair gate bias
* one pair finger group at the lp density sits on a resistor drop, fed from a PMOS copy
* of iref, so ct starts near 0.3 V at typical whatever vdd does. At the slow corners on
* 1.08 V the PMOS leaves saturation and vbias stops 80 mV under vdd. The level is the
* same in both modes, because a step in it at a mode change would settle through its
* filter over microseconds
xcopy pref iref vss vss sg13_lv_nmos w=10u l=2u ng=1 $ half a unit, 25 uA
xpref pref pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA near weak inversion
xpbias vbias_raw pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 $ 50 uA into the replica
xreplica vbias_raw vbias_raw replica_source vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=6 $ 3.3 uA/um, the pair's lp density
xrsource replica_source vss vss rppd w=1u l=24.5u $ 6.4 kohm, 0.32 V
* the gate bias moves the carrier by up to 95 MHz/V in ln, so the replica's and its feed's
* noise is filtered near 110 kHz with the gates' own capacitance. ct's steps at enable kick
* the gates through the pair's gate-source capacitance, and the 10 pF holds vbias within 8 mV
xfbias1 vbias_raw vbias_mid vss rppd w=0.5u l=100u $ 50 kohm
xfbias2 vbias_mid vbias vss rppd w=0.5u l=100u $ 50 kohm
xcbias vbias vss cap_cmim w=18u l=18u $ 0.5 pF
xcbias_gate vss vbias vss vss sg13_hv_nmos w=256u l=10u ng=8 $ 10 pF of thick-oxide gate

* varactor bias
* vvar sits a fixed drop above an lv threshold, so the varactor's C-V curve keeps its
* place on the vtune range over process and temperature
xpvar vvar_raw pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA
xvref vvar_raw vvar_raw var_source vss sg13_lv_nmos w=10u l=1u ng=2 $ near threshold at 2.5 uA/um
xrvar var_source vss vss rppd w=1u l=64u $ 16.5 kohm, 0.41 V
xcvar vvar_raw vss cap_cmim w=18u l=18u $ 0.5 pF
* the reference's own noise reaches the varactors and, through the tuning gain, the phase;
* 200 kohm and 10 pF put its corner at 80 kHz, 20 dB under it at 1 MHz offset
xfvar1 vvar_raw vvar_f1 vss rppd w=0.5u l=100u $ 50 kohm
xfvar2 vvar_f1 vvar_f2 vss rppd w=0.5u l=100u $ 50 kohm
xfvar3 vvar_f2 vvar_f3 vss rppd w=0.5u l=100u $ 50 kohm
xfvar4 vvar_f3 vvar vss rppd w=0.5u l=100u $ 50 kohm
xcfvar1 vvar vss cap_cmim w=57.7u l=57.7u $ 5 pF, two for the kit's largest MIM
xcfvar2 vvar vss cap_cmim w=57.7u l=57.7u $ 5 pF

* buffer tail reference
* the feed is switched at its source end, where en_low turns an lv PMOS fully on and off.
* While disabled nbuf rests on logic_low, not vss: en_low's fall at enable couples through
* both switches' gate-drain capacitance into nbuf, and from vss that dip would take the
* switch's drain more than vdd from its n-well
xpbuffer buffer_feed pref vdd vdd sg13_lv_pmos w=24u l=1u ng=5 $ 30 uA in lp
xpbuffer_ln buffer_ln pref vdd vdd sg13_lv_pmos w=16u l=1u ng=3 $ 20 uA more in ln
xpbuffer_sw buffer_feed ln_off buffer_ln vdd sg13_lv_pmos w=2u l=0.13u $ static switch
xpbuffer_en nbuf en_low buffer_feed vdd sg13_lv_pmos w=4u l=0.13u $ static switch
xbuffer_unit nbuf nbuf vss vss sg13_lv_nmos w=2u l=0.5u $ the buffer's unit
xdownn nbuf en_low logic_low vss sg13_lv_nmos w=1u l=0.13u $ static switch, gate load only; with en low at fast_hot the nbuf mirrors' leakage at 0.1 V adds 3 uA of supply current

* cross coupling
xccp dn gp cap_cmim w=31.6u l=31.6u $ 1.5 pF, 0.75 of the drain swing on the gate with its wiring
xccn dp gn cap_cmim w=31.6u l=31.6u $ 1.5 pF, as xccp
xfeedp vbias gp vss rppd w=0.5u l=10u $ 5 kohm
xfeedn vbias gn vss rppd w=0.5u l=10u $ 5 kohm, as xfeedp

.ends lavco_bias
