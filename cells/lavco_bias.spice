.subckt lavco_bias vdd vss en mode iref ct gp gn dp dn vvar nbuf

* pin filters and edge loads
* an input edge couples through an inverter's gate-drain capacitance and lifts its output
* past the rails, so each pin reaches its buffer through about 1 ns of RC and every
* buffer output carries a small load
xfen en en_slow vss rppd w=0.5u l=20u $ 10 kohm
xfmo mode mode_slow vss rppd w=0.5u l=20u $ 10 kohm
xcfen en_slow vss cap_cmim w=8.5u l=8.5u $ 110 fF
xcfmo mode_slow vss cap_cmim w=8.5u l=8.5u $ 110 fF

* control buffers
xenlp en_low en_slow vdd vdd sg13_lv_pmos w=2u l=0.13u
xenln en_low en_slow vss vss sg13_lv_nmos w=1u l=0.13u
xenhp en_high en_low vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives the lp switch gate, 0.3 pF
xenhn en_high en_low vss vss sg13_lv_nmos w=4u l=0.13u

* ln enable
xlnap ln_off en_high vdd vdd sg13_lv_pmos w=2u l=0.13u
xlnbp ln_off mode_slow vdd vdd sg13_lv_pmos w=2u l=0.13u
xlnan ln_off en_high ln_stack vss sg13_lv_nmos w=2u l=0.13u
xlnbn ln_stack mode_slow vss vss sg13_lv_nmos w=2u l=0.13u
xlnhp ln_on ln_off vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives the ln switch gate, 0.15 pF
xlnhn ln_on ln_off vss vss sg13_lv_nmos w=4u l=0.13u

xcenl en_low vss cap_cmim w=6u l=6u $ 55 fF
* the tail switches' channels couple the centre tap's rise at start-up into their gate
* lines. 0.3 pF on each line cuts the step, but en_high still rises 26 mV over vdd at fast_hot
xcenh en_high vss cap_cmim w=14u l=14u $ 0.3 pF
xclno ln_off vss cap_cmim w=6u l=6u $ 55 fF
xclnh ln_on vss cap_cmim w=14u l=14u $ 0.3 pF

* references
* each drain switch's edge couples through the segments' gate-drain capacitance into their
* gate line, which its diode recovers over about 30 ns. The ln segments therefore have a
* line of their own, fed from a PMOS copy of iref, so that switching them leaves the lp
* segments' line alone. A larger capacitor on a line cuts its step but slows its recovery
xref iref iref vss vss sg13_lv_nmos w=20u l=2u ng=2 $ tail unit, 50 uA at 2.5 uA/um
xcref iref vss cap_cmim w=26u l=26u $ 1 pF
xlnref ln_ref ln_ref vss vss sg13_lv_nmos w=10u l=2u ng=1 $ one unit, 2.2 uA/um
xplnref ln_ref pref vdd vdd sg13_lv_pmos w=17.6u l=1u ng=4 $ 22 uA: 0.88 of pref, for the copy's higher drain and the extracted core current
xclnref ln_ref vss cap_cmim w=26u l=26u $ 1 pF

* tail sink
* the segment gates stay on their references in every state and the segments switch in
* their drains, so no mode or enable edge switches a mirror gate. At 2.5 uA/um and 2 um
* a segment carries 93% of its unit at 0.2 V of drain and 107% at 0.6 V
xtaillp tail_lp iref vss vss sg13_lv_nmos w=840u l=2u ng=84 $ 42 units, 2.1 mA
xtailln tail_ln ln_ref vss vss sg13_lv_nmos w=360u l=2u ng=36 $ 18 units, 0.9 mA more in ln
xswlp ct en_high tail_lp vss sg13_lv_nmos w=180u l=0.13u ng=36 $ 10 to 20 mV at 2.1 mA
xswln ct ln_on tail_ln vss sg13_lv_nmos w=80u l=0.13u ng=16 $ 10 to 20 mV at 0.9 mA
xctp ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground
xctn ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground

* pair gate bias
* one pair finger group at the lp density sits on a resistor drop, fed from a PMOS copy
* of iref, so ct starts near 0.3 V at typical whatever vdd does. At the slow corners on
* 1.08 V the PMOS leaves saturation and vbias stops 80 mV under vdd. The level is the
* same in both modes, because a step in it at a mode change settles over 40 ns
xcopy pref iref vss vss sg13_lv_nmos w=10u l=2u ng=1 $ half a unit, 25 uA
xpref pref pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA near weak inversion
* the gate nets hang on vbias through their feeds, so its source resistance sets how fast
* the carrier settles after enable, and the branch runs at 50 uA
xpbias vbias pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 $ 50 uA into the replica
xreplica vbias vbias replica_source vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=6 $ 3.3 uA/um, the pair's lp density
xrsource replica_source vss vss rppd w=1u l=24.5u $ 6.4 kohm, 0.32 V
xcbias vbias vss cap_cmim w=18u l=18u $ 0.5 pF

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
xpbuffer buffer_ref pref vdd vdd sg13_lv_pmos w=24u l=1u ng=5 $ 30 uA in lp
xpbuffer_ln buffer_ln pref vdd vdd sg13_lv_pmos w=16u l=1u ng=3 $ 20 uA more in ln
xpbuffer_sw buffer_ref ln_off buffer_ln vdd sg13_lv_pmos w=2u l=0.13u $ static switch
xbuffer_unit buffer_ref buffer_ref vss vss sg13_lv_nmos w=2u l=0.5u $ the buffer's unit
xpassn buffer_ref en_high nbuf vss sg13_lv_nmos w=2u l=0.13u $ static switch, gate load only
xdownn nbuf en_low vss vss sg13_lv_nmos w=1u l=0.13u $ static switch, gate load only

* cross coupling
xccp dn gp cap_cmim w=31.6u l=31.6u $ 1.5 pF, 0.75 of the drain swing on the gate with its wiring
xccn dp gn cap_cmim w=31.6u l=31.6u $ 1.5 pF, as xccp
xfeedp vbias gp vss rppd w=0.5u l=10u $ 5 kohm
xfeedn vbias gn vss rppd w=0.5u l=10u $ 5 kohm, as xfeedp

.ends lavco_bias
