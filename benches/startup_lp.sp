lavco start-up from enable, lp mode, band 4, vtune 0.55 V
.param mode_level=0 band_code=4 vtune_v=0.55
.include lavco_bench.inc
.include mode_fixed.inc
.include band_fixed.inc
.options method=trap reltol=1e-3 klu

* an inductor inside a subcircuit is saved as l.<instance path>.<name>, its current positive from vdd into the drain;
* a hand run that defines lavco_coils inside lavco (cells/lavco.spice) names it l.xvco.l.xcoils.ld1 instead
.save v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref)
+ i(l.xvco.xcoils.ld1) i(l.xvco.xcoils.ld2) v(xvco.sp) v(xvco.sn)

.control
tran 2p 205n 0 10p
wrdata startup.txt v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref) i(l.xvco.xcoils.ld1) i(l.xvco.xcoils.ld2) v(xvco.sp) v(xvco.sn)
.endc
.end
