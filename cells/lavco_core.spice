.subckt lavco_core vdd vss en mode band2 band1 band0 vtune iref dp dn sp sn ct nbuf
.include lavco_pair.spice
.include lavco_tune.spice
.include lavco_bias.spice

xpair dp dn sp sn gp gn vss lavco_pair
xtune vdd vss dp dn vtune vvar band2 band1 band0 lavco_tune
xbias vdd vss en mode iref ct gp gn dp dn vvar nbuf lavco_bias

.ends lavco_core
