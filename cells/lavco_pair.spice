.subckt lavco_pair dp dn sp sn gp gn vss

* the kit's hv NMOS model charges a gate resistance that grows with ng (184 um in 32 fingers
* gave a Q of 5 at 2.4 GHz, 32 single fingers 89). The layout extracts one device per
* finger, so each side is written as 128 single fingers through the kit's m, which also
* scales the mismatch with the whole area
xm1 dp gp sp vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=128 $ 3.3 uA/um in lp, 4.7 uA/um in ln
xm2 dn gn sn vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=128 $ as xm1

.ends lavco_pair
