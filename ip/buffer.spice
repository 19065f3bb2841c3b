* push-pull source follower into 50 ohm
.subckt buffer y out bbuf vdd vss

* follower
XCin y g cap_cmim w=45u l=45u        ; 3 pF, keeps the gate at 97 % of y
XRg vdd g vss rppd w=0.5u l=20u      ; gate held near vdd
* The follower sits in an isolated p-well tied to its source, so there is no body
* effect and its gate-bulk capacitance is bootstrapped. It is split into four
* instances because the RF model gives each instance a fixed gate resistance of its
* own, which made the largest buffer noise share when drawn as one device.
XMf0 d g s s sg13_lv_nmos w=30u l=0.13u ng=3 rfmode=1   ; 120 um in all, gm near 50 mS
XMf1 d g s s sg13_lv_nmos w=30u l=0.13u ng=3 rfmode=1   ; narrow enough to keep about 90 fF on y,
XMf2 d g s s sg13_lv_nmos w=30u l=0.13u ng=3 rfmode=1   ; wide enough to leave the sink
XMf3 d g s s sg13_lv_nmos w=30u l=0.13u ng=3 rfmode=1   ; 0.37 V of drain at ss_hot

* push-pull sink
* The follower's drain current is sensed in XRd and the inverted drain voltage drives
* the sink gate, so the sink lets go of out as y rises and its gm adds to the
* follower's. This lifts out/y from about 0.62 to 0.74 at the same current. A larger
* XRd loses at 5 GHz, because the drain swing adds Miller load on the follower's gate.
XRd vdd d vss rppd w=30u l=4.04u     ; 37 ohm, its 0.25 V drop still leaves the follower saturated at ss_hot
XCc d sg cap_cmim w=60u l=60u        ; 5.4 pF, passes about 90 % of v(d) onto the sink gate
XRb bbuf sg vss rppd w=0.5u l=20u    ; 10 kohm, DC bias from the mirror, 3 MHz corner with XCc
XMs s sg vss vss sg13_lv_nmos w=112u l=0.25u ng=28   ; mirror sink 70:1, short for gm over gate capacitance, 6.8 mA at tt
XCout s out cap_cmim w=116u l=116u   ; 20 pF, under 0.2 dB at 1 GHz
.ends buffer
