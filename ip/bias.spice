* constant-gm bias, start-up, mirrors and the common-gate replica
.subckt bias bcgn bcgp bff bcomb bbuf bdet iref vdd vss
* beta multiplier, K = 4
XMB1 bn bn vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB2a iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2
XMB2b iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2
XMB2c iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2
XMB2d iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2
XRS rs vss vss rppd w=1u l=20u    ; sets 20 uA, gm of XMB1 near 1/Rs
XMB3 iref iref vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMB4 bn iref vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* start-up
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u  ; sub-uA pull-up
XMS2 kick bn vss vss sg13_lv_nmos w=2u l=0.5u
XMS3 iref kick vss vss sg13_lv_nmos w=1u l=0.13u   ; pulls the pMOS gates down until bn rises
* replica of the common-gate stack, 1:10
XMR0 bcgn iref vdd vdd sg13_lv_pmos w=8u l=1u ng=4   ; 19 uA, 0.19 mA in the pair
XMRn bcgn bcgn xr vss sg13_lv_nmos w=4u l=0.25u   ; a tenth of XMn1
XMRp bcgp bcgp xr xr sg13_lv_pmos w=3.6u l=0.13u  ; a tenth of XMp1
XRRp bcgp vss vss rppd w=0.5u l=9u   ; ten times RDp
* mirror references
XMF0 bff iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10   ; 50 uA
XMF1 bff bff vss vss sg13_lv_nmos w=0.5u l=0.13u   ; 1:48 to the feedforward nMOS
XMC0 bcomb iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XMC1 bcomb bcomb vss vss sg13_lv_nmos w=0.5u l=0.13u ; 1:40 to the combiner nMOS
XMO0 bbuf iref vdd vdd sg13_lv_pmos w=40u l=1u ng=20  ; 100 uA
XMO1 bbuf bbuf vss vss sg13_lv_nmos w=2u l=0.5u   ; 1:100 to the buffer sink
XMD0 bdet iref vdd vdd sg13_lv_pmos w=4u l=1u ng=2   ; 10 uA
XMD1 bdet bdet vss vss sg13_lv_nmos w=2u l=1u   ; reference of the detector mirrors
* line decoupling
XCb1 bcgn vss cap_cmim w=20u l=20u
XCb2 bcgp vss cap_cmim w=20u l=20u
XCb3 bff vss cap_cmim w=20u l=20u
XCb4 bcomb vss cap_cmim w=20u l=20u
XCb5 bbuf vss cap_cmim w=20u l=20u
XCb6 iref vdd cap_cmim w=20u l=20u
.ends bias
