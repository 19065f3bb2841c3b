* a small extracted cell: three fingers of one nMOS (one drawn the other way round),
* two of one pMOS, one lone finger with a different gate, a wiring capacitor and a MIM
.subckt cell a b y vdd vss
Cw0 a vss 1.5e-15
Cw1 y vdd 2e-15
X0 y a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 vss a y vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 y a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 y b vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0 rfmode=1
X4 y b vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0 rfmode=1
X5 y vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 a y cap_cmim l=10u w=10u
.ends
