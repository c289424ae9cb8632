lavco frequency pushing and tuning gain, ln mode, band 4, vtune 0.55 V with supply 50 mV either side, vtune 0.2 and 0.9 V
.param mode_level=1 band_code=4 vtune_v=0.55
.include lavco_bench.inc
.include mode_fixed.inc
.include band_fixed.inc
.options method=trap reltol=1e-3 klu
.save v(xvco.dp) v(xvco.dn)

* the logic levels follow the supply, so only the supply moves. Each run is as long as a
* start-up run, because the mirror gate keeps the carrier moving until about 160 ns
.control
alterparam supply_shift=-0.05
reset
tran 2p 205n 0 10p
wrdata pushing_lo.txt v(xvco.dp) v(xvco.dn)
destroy all

alterparam supply_shift=0.05
reset
tran 2p 205n 0 10p
wrdata pushing_hi.txt v(xvco.dp) v(xvco.dn)
destroy all

* tuning gain at the nominal supply
alterparam supply_shift=0
alterparam vtune_v=0.2
reset
tran 2p 205n 0 10p
wrdata pushing_vtune_lo.txt v(xvco.dp) v(xvco.dn)
destroy all

alterparam vtune_v=0.9
reset
tran 2p 205n 0 10p
wrdata pushing_vtune_hi.txt v(xvco.dp) v(xvco.dn)
.endc
.end
