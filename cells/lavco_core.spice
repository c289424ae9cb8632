.subckt lavco_core vdd vss en mode band2 band1 band0 vtune iref dp dn sp sn ct nbuf
.include lavco_pair.spice
.include lavco_tune.spice
.include lavco_bias.spice

xpair dp dn sp sn gp gn vss lavco_pair
xtune vdd vss dp dn vtune vvar band2 band1 band0 lavco_tune
xbias vdd vss en mode iref ct gp gn dp dn vvar nbuf lavco_bias

* wire loads
* estimates from the extraction of a first drawing of the core, until the core is drawn
xwdp dp vss cparasitic c=120f
xwdn dn vss cparasitic c=120f
xwgp gp vss cparasitic c=150f
xwgn gn vss cparasitic c=150f
xwsp sp vss cparasitic c=70f
xwsn sn vss cparasitic c=70f
xwct ct vss cparasitic c=120f
xwvar vvar vss cparasitic c=20f

.ends lavco_core
