.subckt lavco_coils vdd dp dn sp sn ct

* spiral losses
* the card carries its own tnom so the temperature coefficient is referenced to 27 C
* whatever tnom the simulator is given
.model coil_loss r tnom=27 tc1=3.9e-3
rd1 vdd drain_top1 coil_loss r=1.5331
rd2 vdd drain_top2 coil_loss r=1.5331
rs1 sp source_top1 coil_loss r=0.38330
rs2 sn source_top2 coil_loss r=0.38330

* spirals
ld1 drain_top1 dp 1n
ld2 drain_top2 dn 1n
ls1 source_top1 ct 0.25n
ls2 source_top2 ct 0.25n

* drain to drain and drain to own source
kdd ld1 ld2 -0.77
ksp ld1 ls1 -0.71
ksn ld2 ls2 -0.71

* cross terms of the shared flux, needed for a positive definite matrix
kpn ld1 ls2 0.547
knp ld2 ls1 0.547
kss ls1 ls2 -0.388

.ends lavco_coils
