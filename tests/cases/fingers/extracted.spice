* a small netlist in the form that Magic writes: four fingers of one device, one of them
* drawn mirrored, a finger on another gate, a wider finger, a shorted dummy and two capacitors
.subckt pairlet d g s b
X0 d g s b sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X1 s g d b sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X2 d g s b sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X3 d g s b sg13_hv_nmos ad=0.475p pd=2.88u as=0.1n ps=0.2m w=2.5u l=0.45u pre_layout=0
X4 d b s b sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X5 d g s b sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X6 s s s b sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X7 d s cap_cmim l=10u w=10u
Cw0 d b 1.5e-15
.ends pairlet
