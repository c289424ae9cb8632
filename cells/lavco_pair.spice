.subckt lavco_pair dp dn sp sn gp gn vss

xm1 dp gp sp vss sg13_hv_nmos w=320u l=0.45u ng=32 $ 6 uA/um in ln, 2.8 uA/um in lp, moderate inversion
xm2 dn gn sn vss sg13_hv_nmos w=320u l=0.45u ng=32 $ 6 uA/um in ln, 2.8 uA/um in lp, moderate inversion

.ends lavco_pair
