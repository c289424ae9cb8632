lavco start-up from enable without the kick, lp mode, band 4, vtune 0.55 V
.param mode_level=0 band_code=4 vtune_v=0.55
.include lavco_bench.inc
.include mode_fixed.inc
.include band_fixed.inc
.options method=trap reltol=1e-3 klu

* the kick's sources stay in at 0 V, so the drains keep the same load as in every other bench.
* ngspice takes the last definition of a parameter, so this line follows the include that sets the kick
.param kick_v=0

.save v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref)
+ i(l.xvco.xcoils.ld1) i(l.xvco.xcoils.ld2) v(xvco.sp) v(xvco.sn)

.control
tran 2p 205n 0 10p
wrdata startup.txt v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref) i(l.xvco.xcoils.ld1) i(l.xvco.xcoils.ld2) v(xvco.sp) v(xvco.sn)
.endc
.end
