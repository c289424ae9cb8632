lavco_core start-up alone from a kick, ln mode, band 4, vtune 0.55 V
.include ../cells/lavco_core.spice
.include ../cells/lavco_coils.spice
.include ../cells/lavco_buffer.spice
* the whole-circuit decks' step and tolerance (README, section Simulation settings)
.options method=trap reltol=1e-3 klu
.save v(dp) v(dn)

* enabled from the operating point, so only the tank has to grow
vsupply supply_src 0 dc {vdd}
rsupply supply_src vdd 0.2
ven en_src 0 dc {vdd}
ren en_src en 1k
vmode mode_src 0 dc {vdd}
rmode mode_src mode 1k
vband2 band2_src 0 dc {vdd}
rband2 band2_src band2 1k
vband1 band1 0 dc 0
vband0 band0 0 dc 0
vtune_source vtune_src 0 dc 0.55
rtune vtune_src vtune 10k
ctune vtune 0 10p
iiref 0 iref dc 50u
riref iref 0 1meg

* the kick of the full benches, 0.2 V differential through 10 kohm and 10 fF a side
vkick_p kick_p 0 pwl(0 0 0.5n 0 0.6n 0.1)
rkick_p kick_p kick_cp 10k
ckick_p kick_cp dp 10f
vkick_n kick_n 0 pwl(0 0 0.5n 0 0.6n -0.1)
rkick_n kick_n kick_cn 10k
ckick_n kick_cn dn 10f

* the buffer loads the tank as in the whole circuit
xbuffer vdd 0 dp dn nbuf outp outn lavco_buffer

xcore vdd 0 en mode band2 band1 band0 vtune iref dp dn sp sn ct nbuf lavco_core
xcoils vdd dp dn sp sn ct lavco_coils

.control
tran 2p 30n 0 10p
let tank = v(dp) - v(dn)
meas tran high max tank from=24n to=30n
meas tran low min tank from=24n to=30n
let amplitude = (high - low) / 2
echo core_vpeak_v = $&amplitude

* a failed measure keeps the value it was given, so the carrier is printed only when both crossings were found
let first = -1
let last = -1
meas tran first when tank=0 rise=1 from=24n
meas tran last when tank=0 rise=11 from=24n
if first > 0 & last > first
  let carrier = 10 / (last - first) / 1e9
  echo core_f_ghz = $&carrier
end
.endc
.end
