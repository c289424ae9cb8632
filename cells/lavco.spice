.subckt lavco vdd vss en mode band2 band1 band0 vtune iref outp outn
.include lavco_core.spice
.include lavco_coils.spice
.include lavco_buffer.spice

xcore vdd vss en mode band2 band1 band0 vtune iref dp dn sp sn ct nbuf lavco_core
xcoils vdd dp dn sp sn ct lavco_coils
xbuffer vdd vss dp dn nbuf outp outn lavco_buffer
.ends
