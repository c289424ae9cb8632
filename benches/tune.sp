lavco band and vtune range, both modes, band code stepped every 40 ns
.param mode_level=1 vtune_v=0.2
.include lavco_bench.inc
.include mode_fixed.inc
.options method=trap reltol=1e-3 klu

* band code 0 to 7, one step every 40 ns from 180 ns
* band 0 holds from enable to 180 ns, because the mirror gate's recovery from the
* enable edge keeps the carrier moving by 1% in 10 ns until about 160 ns at the hot corners.
* the step from band 3 to band 4 changes every bit, and at slow_cold the carrier needs
* about 30 ns to settle after it
.param tstep=40n tfirst=140n
vband2 band2_src 0 pwl(0 0 {tfirst+4*tstep} 0 {tfirst+4*tstep+0.1n} {vlogic})
vband1 band1_src 0 pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+0.1n} {vlogic}
+ {tfirst+4*tstep} {vlogic} {tfirst+4*tstep+0.1n} 0 {tfirst+6*tstep} 0 {tfirst+6*tstep+0.1n} {vlogic})
vband0 band0_src 0 pwl(0 0 {tfirst+tstep} 0 {tfirst+tstep+0.1n} {vlogic}
+ {tfirst+2*tstep} {vlogic} {tfirst+2*tstep+0.1n} 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+0.1n} {vlogic}
+ {tfirst+4*tstep} {vlogic} {tfirst+4*tstep+0.1n} 0 {tfirst+5*tstep} 0 {tfirst+5*tstep+0.1n} {vlogic}
+ {tfirst+6*tstep} {vlogic} {tfirst+6*tstep+0.1n} 0 {tfirst+7*tstep} 0 {tfirst+7*tstep+0.1n} {vlogic})
.save v(xvco.dp) v(xvco.dn) v(xvco.sp) v(xvco.sn) v(outp) v(outn) i(vsupply)

.control
alterparam mode_level=1
alterparam vtune_v=0.2
reset
tran 2p 460n 0 10p
wrdata tune_ln_lo.txt v(xvco.dp) v(xvco.dn) v(xvco.sp) v(xvco.sn) v(outp) v(outn) i(vsupply)
destroy all

alterparam vtune_v=0.9
reset
tran 2p 460n 0 10p
wrdata tune_ln_hi.txt v(xvco.dp) v(xvco.dn) v(xvco.sp) v(xvco.sn) v(outp) v(outn) i(vsupply)
destroy all

alterparam mode_level=0
alterparam vtune_v=0.2
reset
tran 2p 460n 0 10p
wrdata tune_lp_lo.txt v(xvco.dp) v(xvco.dn) v(xvco.sp) v(xvco.sn) v(outp) v(outn) i(vsupply)
destroy all

alterparam vtune_v=0.9
reset
tran 2p 460n 0 10p
wrdata tune_lp_hi.txt v(xvco.dp) v(xvco.dn) v(xvco.sp) v(xvco.sn) v(outp) v(outn) i(vsupply)
.endc
.end
