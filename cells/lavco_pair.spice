.subckt lavco_pair dp dn sp sn gp gn vss

xm1 dp gp sp vss sg13_hv_nmos w=320u l=0.45u ng=128 $ 6 uA/um in ln, 3.0 uA/um in lp; 2.5 um fingers keep the gate resistance off the tank
xm2 dn gn sn vss sg13_hv_nmos w=320u l=0.45u ng=128 $ 6 uA/um in ln, 3.0 uA/um in lp; 2.5 um fingers keep the gate resistance off the tank

.ends lavco_pair
