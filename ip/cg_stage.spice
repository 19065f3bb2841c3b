* complementary common-gate input pair
.subckt cg_stage x gn gp dn dp bcgn bcgp vdd vss
* pair, near weak inversion
XMn1 dn gn x vss sg13_lv_nmos w=40u l=0.25u ng=5 rfmode=1  ; 0.19 mA near weak inversion, L of 0.25 um for its lower threshold at ss_cold
XMp1 dp gp x x sg13_lv_pmos w=36u l=0.13u ng=4 rfmode=1    ; same gm as the nMOS, well on x so no body effect
* drain loads
XRDn vdd dn vss rppd w=2u l=3.5u   ; 490 ohm, drain gain near 5 at match, 80 mV drop
XRDp dp vss vss rppd w=2u l=3.5u
* gate bias from the replica stack
XRgn bcgn gn vss rppd w=0.5u l=20u  ; 10k, far above the gate's impedance at 1 GHz
XRgp bcgp gp vss rppd w=0.5u l=20u
.ends cg_stage
