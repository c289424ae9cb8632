.subckt lavco_core vdd vss en mode band2 band1 band0 vtune iref dp dn sp sn ct nbuf
.include lavco_pair.spice
.include lavco_tune.spice
.include lavco_bias.spice

xpair dp dn sp sn gp gn vss lavco_pair
xtune vdd vss dp dn vtune vbias band2 band1 band0 lavco_tune
xbias vdd vss en mode iref ct gp gn dp dn vbias nbuf lavco_bias

* wire loads
xwdp dp vss cparasitic c=40f
xwdn dn vss cparasitic c=40f
xwgp gp vss cparasitic c=20f
xwgn gn vss cparasitic c=20f
xwsp sp vss cparasitic c=20f
xwsn sn vss cparasitic c=20f
xwct ct vss cparasitic c=30f
xwbias vbias vss cparasitic c=20f

.ends lavco_core
