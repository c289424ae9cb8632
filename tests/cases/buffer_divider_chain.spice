* buffer and divide-by-2 chain from a tank-like source at 2.44 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/lavco_buffer.spice
.include ../../cells/lavco_div2.spice
.param vsupply=1.2 amplitude=0.3 frequency=2.44e9
.temp 27
.options num_threads=1 method=gear reltol=1e-4

* supplies, buffer and divider apart
vsupply supplyx 0 {vsupply}
rsupply supplyx vdd 0.2
vdivider dividerx 0 {vsupply}
rdivider dividerx vdd_divider 0.2
vload loadx 0 {vsupply}
rload loadx vdd_load 0.2

* tank-like drive around vdd
vtankp tankp 0 dc {vsupply} sin({vsupply} {amplitude} {frequency} 0 0 0)
vtankn tankn 0 dc {vsupply} sin({vsupply} {amplitude} {frequency} 0 0 180)
rtankp tankp inp 50
rtankn tankn inn 50

* buffer tail reference
ibuffer 0 nbuf 50u
xnbuf nbuf nbuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

xbuffer vdd 0 inp inn nbuf bufp bufn lavco_buffer

* divider and its load stage
idivider 0 iref_divider 50u
rdivider_ref 0 iref_divider 1meg
xdivider vdd_divider 0 bufp bufn iref_divider divp divn lavco_div2
iload 0 iref_load 50u
rload_ref 0 iref_load 1meg
xload vdd_load 0 divp divn iref_load loadp loadn lavco_div2

.control
save v(inp) v(inn) v(bufp) v(bufn) v(divp) v(divn) i(vsupply) i(vdivider)
tran 1p 30n 0 2p
let buffer_out = v(bufp) - v(bufn)
let divider_out = v(divp) - v(divn)
meas tran buffer_vpp pp buffer_out from=20n to=30n
meas tran input_period trig buffer_out val=0 rise=50 targ buffer_out val=0 rise=60
meas tran output_period trig divider_out val=0 rise=20 targ divider_out val=0 rise=25
meas tran buffer_current avg i(vsupply) from=20n to=30n
meas tran divider_current avg i(vdivider) from=20n to=30n
let division_ratio = (output_period / 5) / (input_period / 10)
print buffer_vpp division_ratio
.endc
.end
