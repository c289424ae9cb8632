lavco start-up from enable, lp mode, band 4, vtune 0.55 V
.param mode_level=0 band_code=4 vtune_v=0.55
.include lavco_bench.inc
.include band_fixed.inc
.options method=trap reltol=1e-4
.save v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref)

.control
tran 2p 205n 0 5p
wrdata startup.txt v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(d1p) v(d1n) i(vsupply) v(iref)
.endc
.end
