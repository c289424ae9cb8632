.subckt lavco_bias vdd vss en mode iref ct gp gn dp dn vbias nbuf

* pin filters and edge loads
* an input edge couples through an inverter's gate-drain capacitance and lifts its output
* past the rails, so each pin reaches its buffer through about 1 ns of RC and every
* buffer output carries a small load
xfen en en_slow vss rppd w=0.5u l=20u $ 10 kohm
xfmo mode mode_slow vss rppd w=0.5u l=20u $ 10 kohm
xcfen en_slow vss cap_cmim w=8.5u l=8.5u $ 110 fF
xcfmo mode_slow vss cap_cmim w=8.5u l=8.5u $ 110 fF

* control buffers
xenlp en_low en_slow vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum drive, loads are a few switch gates
xenln en_low en_slow vss vss sg13_lv_nmos w=1u l=0.13u $ minimum drive, loads are a few switch gates
xenhp en_high en_low vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum drive, loads are a few switch gates
xenhn en_high en_low vss vss sg13_lv_nmos w=1u l=0.13u $ minimum drive, loads are a few switch gates
xmolp mode_low mode_slow vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum drive, loads are a few switch gates
xmoln mode_low mode_slow vss vss sg13_lv_nmos w=1u l=0.13u $ minimum drive, loads are a few switch gates
xmohp mode_high mode_low vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum drive, loads are a few switch gates
xmohn mode_high mode_low vss vss sg13_lv_nmos w=1u l=0.13u $ minimum drive, loads are a few switch gates

xcenl en_low vss cap_cmim w=6u l=6u $ 55 fF
xcenh en_high vss cap_cmim w=6u l=6u $ 55 fF
xcmol mode_low vss cap_cmim w=6u l=6u $ 55 fF
xcmoh mode_high vss cap_cmim w=6u l=6u $ 55 fF

* gate bias
xrtop vdd vbias vss rppd w=1u l=21u $ 5.6 kohm, 25 uA at typical
xgen vbias vbias generator_source vss sg13_hv_nmos w=4u l=0.45u $ 25 uA at the pair's ln density
xrbot generator_source vss vss rppd w=1u l=30u $ 8 kohm, sets the replica source near 0.2 V
xcbias vbias vss cap_cmim w=26u l=26u $ 1 pF, quiets the gate and varactor bias

* replica of one pair device on one tail unit
* the replica is a cascode whose source follows the centre tap, so the tail unit
* sees the tail's own drain voltage and the ratio holds even in triode
xreplica iref vbias replica_source vss sg13_hv_nmos w=8u l=0.45u $ 50 uA at the pair's ln density
xreplica_low iref replica_low_gate replica_source vss sg13_hv_nmos w=8.41u l=0.45u $ adds width for the pair's lp density, 640u over 39 units
xlowp vbias mode_high replica_low_gate vdd sg13_lv_pmos w=2u l=0.13u $ static switch, no current
xlown replica_low_gate mode_high vss vss sg13_lv_nmos w=1u l=0.13u $ static switch, no current
xcrl replica_low_gate vss cap_cmim w=12u l=12u $ 220 fF, damps the kick from the replica at enable and mode edges
xunit replica_source iref vss vss sg13_lv_nmos w=4u l=0.3u $ tail unit, 50 uA at 0.2 V drain

* tail sink
xpassa iref en_high tail_gate_a vss sg13_lv_nmos w=4u l=0.13u $ about 1 kohm into the tail gate
xdowna tail_gate_a en_low vss vss sg13_lv_nmos w=2u l=0.13u $ discharges the tail gate within 1 ns
xpassb tail_gate_a mode_high tail_gate_b vss sg13_lv_nmos w=4u l=0.13u $ about 1 kohm into the tail gate
xdownb tail_gate_b mode_low vss vss sg13_lv_nmos w=2u l=0.13u $ discharges the tail gate within 1 ns
xdownc tail_gate_b en_low vss vss sg13_lv_nmos w=2u l=0.13u $ discharges the tail gate within 1 ns
xtaila ct tail_gate_a vss vss sg13_lv_nmos w=156u l=0.3u ng=39 $ 39 units, 1.95 mA
xtailb ct tail_gate_b vss vss sg13_lv_nmos w=164u l=0.3u ng=41 $ 41 units, 2.05 mA more in ln
xctp ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground
xctn ct vss cap_cmim w=40u l=40u $ 2.4 pF, centre tap held at AC ground

* buffer tail reference
xcopy copy_drain vbias copy_source vss sg13_hv_nmos w=4u l=0.45u $ half the replica, 25 uA
xcopy_unit copy_source iref vss vss sg13_lv_nmos w=2u l=0.3u $ half a tail unit, 25 uA
xmirror copy_drain copy_drain vdd vdd sg13_lv_pmos w=5u l=0.5u $ 25 uA near 0.6 V gate drive
xsource buffer_ref copy_drain vdd vdd sg13_lv_pmos w=12u l=0.5u $ 50 uA into the unit, trimmed for its drain voltage
xbuffer_unit buffer_ref buffer_ref vss vss sg13_lv_nmos w=2u l=0.5u $ the buffer's unit at 50 uA
xpassn buffer_ref en_high nbuf vss sg13_lv_nmos w=2u l=0.13u $ static switch, gate load only
xdownn nbuf en_low vss vss sg13_lv_nmos w=1u l=0.13u $ static switch, gate load only

* cross coupling
xccp dn gp cap_cmim w=36u l=36u $ 1.9 pF, six times the pair's 0.3 pF gate, so about 0.8 of the drain swing reaches it
xccn dp gn cap_cmim w=36u l=36u $ 1.9 pF, as xccp
xfeedp vbias gp vss rppd w=0.5u l=20u $ 10 kohm, light load on the gate
xfeedn vbias gn vss rppd w=0.5u l=20u $ 10 kohm, light load on the gate

.ends lavco_bias
