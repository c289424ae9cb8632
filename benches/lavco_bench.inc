* whole vco with its divider and the divider's load, as every bench drives it
* the deck gives vtune_v and drives mode_src and band2_src to band0_src

* the operating point starts from gmin stepping: on one mismatch sample a plain Newton solve
* from zero settled on a false point, a band pin's filter node at -5e14 V behind its rppd
.options noopiter
.include ../cells/lavco.spice
.include ../cells/lavco_div2.spice

.param supply_shift=0
.param vlogic={vdd+supply_shift}

* supplies through their wiring
vsupply supply_src 0 dc {vdd+supply_shift}
rsupply supply_src vdd_block 0.2
vdivsupply divsupply_src 0 dc {vdd+supply_shift}
rdivsupply divsupply_src vdd_div 0.2

* control pins through 1 kohm, 100 ps edges
ven en_src 0 pwl(0 0 5n 0 5.1n {vlogic})
ren en_src en 1k
rmode mode_src mode 1k
rband2 band2_src band2 1k
rband1 band1_src band1 1k
rband0 band0_src band0 1k

* loop filter stand-in
vtune_source vtune_src 0 dc {vtune_v}
rtune vtune_src vtune 10k
ctune vtune 0 10p

* reference currents with their source resistance
iiref 0 iref dc 50u
riref iref 0 1meg
iidiv 0 iref_div1 dc 50u
ridiv iref_div1 0 1meg
iidiv2 0 iref_div2 dc 50u
ridiv2 iref_div2 0 1meg

* the same kick at every corner: 0.2 V differential, 10 kohm and 10 fF a side
.param kick_v=0.1
vkick_p kick_p 0 pwl(0 0 5n 0 5.1n {kick_v})
rkick_p kick_p kick_cp 10k
ckick_p kick_cp xvco.dp 10f
vkick_n kick_n 0 pwl(0 0 5n 0 5.1n {-kick_v})
rkick_n kick_n kick_cn 10k
ckick_n kick_cn xvco.dn 10f

xvco vdd_block 0 en mode band2 band1 band0 vtune iref outp outn lavco
xdiv1 vdd_div 0 outp outn iref_div1 d1p d1n lavco_div2
xdiv2 vdd_div 0 d1p d1n iref_div2 d2p d2n lavco_div2
