lavco mode change while running, lp to ln and back, band 0, vtune 0.2 V
.param mode_level=0 band_code=0 vtune_v=0.2
.include lavco_bench.inc
.include band_fixed.inc
.options method=trap reltol=1e-3 klu

* mode steps, to ln at 180 ns and back to lp at 280 ns
.param to_ln=180n to_lp=280n
vmode mode_src 0 pwl(0 0 {to_ln} 0 {to_ln+0.1n} {vlogic} {to_lp} {vlogic} {to_lp+0.1n} 0)
.save v(xvco.dp) v(xvco.dn) v(outp) v(outn) i(vsupply)

.control
tran 2p 380n 0 10p
wrdata mode_change.txt v(xvco.dp) v(xvco.dn) v(outp) v(outn) i(vsupply)
.endc
.end
