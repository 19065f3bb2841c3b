* constant-gm bias, start-up, mirrors and the common-gate replicas
.subckt bias bcgn bcgp bff bcombn bcombp bbuf bdet iref vdd vss

* beta multiplier, K = 4
XMB1 bn bn vss vss sg13_lv_nmos w=4u l=1u ng=2        ; unit of the multiplier
XMB2a iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2      ; K = 4, four copies of XMB1
XMB2b iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2      ; K = 4
XMB2c iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2      ; K = 4
XMB2d iref bn rs vss sg13_lv_nmos w=4u l=1u ng=2      ; K = 4
XRS rs vss vss rppd w=1u l=20u                        ; sets 20 uA, gm of XMB1 near 1/Rs
XMB3 iref iref vdd vdd sg13_lv_pmos w=8u l=1u ng=4    ; 2 um fingers at 5 uA, reference of every iref mirror
XMB4 bn iref vdd vdd sg13_lv_pmos w=8u l=1u ng=4      ; 1:1 into XMB1

* start-up
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u      ; sub-uA pull-up
XMS2 kick bn vss vss sg13_lv_nmos w=2u l=0.5u         ; holds kick low once bn is up
XMS3 iref kick vss vss sg13_lv_nmos w=1u l=0.13u      ; pulls the pMOS gates down until bn rises

* pair-density constant-gm cell, K = 4
* The pair runs at gm/ID near 11, where holding gm needs a current rising as T^0.5,
* not as T. Its units are XMn1 fingers at XMn1's current density, so gm of XMG1 is
* held near 1/RG and the pair's gm with it.
XMG1 g1 gn vss vss sg13_lv_nmos w=2u l=0.13u          ; one finger of XMn1 at 28 uA
XMG2a g2 gn gs vss sg13_lv_nmos w=2u l=0.13u          ; K = 4, four copies of XMG1
XMG2b g2 gn gs vss sg13_lv_nmos w=2u l=0.13u          ; K = 4
XMG2c g2 gn gs vss sg13_lv_nmos w=2u l=0.13u          ; K = 4
XMG2d g2 gn gs vss sg13_lv_nmos w=2u l=0.13u          ; K = 4
XRG gs vss vss rppd w=1u l=11u                        ; 3.2 kohm, sets 28 uA at tt
XMGc1 gn gc g1 vss sg13_lv_nmos w=8u l=0.13u ng=4     ; cascode, XMG1 drain at 0.3 V whatever vdd
XMGc2 gp gc g2 vss sg13_lv_nmos w=8u l=0.13u ng=4     ; cascode, matches XMGc1
XMG3 gp gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8       ; 2 um fingers at 3.5 uA, long for low vdd pull
XMG4 gn gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8       ; 1:1 into XMG1
XMG5 gc gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8       ; 1:1 into the cascode bias
XRGc gc gd vss rppd w=0.5u l=20u                      ; 0.25 V above a unit VGS
XMGd gd gd vss vss sg13_lv_nmos w=2u l=0.13u          ; unit VGS, tracks XMG1

* its start-up
XMGS1 gkick vss vdd vdd sg13_lv_pmos w=0.15u l=10u    ; sub-uA pull-up
XMGS2 gkick gn vss vss sg13_lv_nmos w=0.3u l=2u       ; holds gkick low once gn is up
XMGS3 gp gkick vss vss sg13_lv_nmos w=2u l=0.13u      ; pulls gp down from the zero-current state

* replicas of the common-gate devices, 1:8
XMR0 bcgn gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8     ; 1:1 copy of XMG4, 28 uA
XMRn bcgn bcgn rn vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one finger of XMn1
XRRn rn vss vss rppd w=0.5u l=14.2u                   ; eight times Rsn
XMR2 gq gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8       ; 1:1 copy of XMG4 for the sink
XMR3 gq gq vss vss sg13_lv_nmos w=6u l=1u ng=3        ; long diode, low VDS at XMR1
XMR1 bcgp gq vss vss sg13_lv_nmos w=6u l=1u ng=3      ; 1:1 of XMR3, 28 uA out of XMRp
XMRp bcgp bcgp rp rp sg13_lv_pmos w=3u l=0.13u ng=2   ; two fingers of XMp1
XRRp vdd rp vss rppd w=0.5u l=14.2u                   ; eight times Rsp

* mirror references
XMF0 bff iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10   ; 50 uA
XMF1 bff bff vss vss sg13_lv_nmos w=2u l=0.13u        ; one feedforward finger, 1:20, 1.0 mA
XMC0 bcombn iref vdd vdd sg13_lv_pmos w=20u l=1u ng=10   ; 50 uA
XMC1 bcombn bcombn vss vss sg13_lv_nmos w=0.57u l=0.13u  ; 1:10 to the combiner nMOS, 0.5 mA
XMC2 bcombp bcombn vss vss sg13_lv_nmos w=0.57u l=0.13u  ; 1:1 copy for the pMOS side
XMC3 bcombp bcombp vdd vdd sg13_lv_pmos w=0.8u l=0.13u     ; 1:15 in width to the combiner pMOS, 0.58 mA at tt
XMO0 bbuf iref vdd vdd sg13_lv_pmos w=40u l=1u ng=20  ; 100 uA
XMO1 bbuf bbuf vss vss sg13_lv_nmos w=1.6u l=0.25u    ; 1:70 to the buffer sink, same L so the ratio holds over corners
XMD0 bdet iref vdd vdd sg13_lv_pmos w=4u l=1u ng=2    ; 10 uA
XMD1 bdet bdet vss vss sg13_lv_nmos w=2u l=1u         ; reference of the detector mirrors

* line decoupling
XCb1 bcgn vss cap_cmim w=20u l=20u                    ; 0.6 pF
XCb2 bcgp vss cap_cmim w=20u l=20u                    ; 0.6 pF
XCb3 bff vss cap_cmim w=20u l=20u                     ; 0.6 pF
XCb4 bcombn vss cap_cmim w=20u l=20u                  ; 0.6 pF
XCb5 bbuf vss cap_cmim w=20u l=20u                    ; 0.6 pF
XCb6 iref vdd cap_cmim w=20u l=20u                    ; 0.6 pF to the pMOS source
XCb7 bcombp vdd cap_cmim w=20u l=20u                  ; 0.6 pF to the pMOS source
.ends bias
