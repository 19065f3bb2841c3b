* complementary common-gate input pair
.subckt cg_stage x gn gp dn dp bcgn bcgp vdd vss
XMn1 dn gn x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1   ; 0.25 mA, moderate inversion, small drain
XMp1 dp gp xp xp sg13_lv_pmos w=24u l=0.13u ng=16 rfmode=1  ; well on its source
XRDn vdd dn vss rppd w=2u l=6u     ; about 800 ohm, 0.17 V
XRDp dp vss vss rppd w=2u l=6u
* source returns
* Each device has its own DC source node, so VGS + VSG is not bound by the supply.
XRsn x vss vss rppd w=0.5u l=1.7u   ; 1 kohm, 0.25 V
XRsp vdd xp vss rppd w=0.5u l=1.7u
XCx x xp cap_cmim w=60u l=60u   ; 5.4 pF, under 30 ohm from 1 GHz
* gate bias from the replicas
XRgn bcgn gn vss rppd w=0.5u l=20u  ; 10k, far above the gate's impedance at 1 GHz
XRgp bcgp gp vss rppd w=0.5u l=20u
.ends cg_stage
