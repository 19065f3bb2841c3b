* source follower into 50 ohm
.subckt buffer y out bbuf vdd vss
XCin y g cap_cmim w=37u l=37u        ; 2 pF, keeps the follower's gate at 94 % of y
XRg vdd g vss rppd w=0.5u l=20u      ; gate held near vdd
* The follower sits in an isolated p-well tied to its source. Without body effect its gain
* into 50 ohm rises from about 0.68 to 0.8, and its gate loads y less.
XMf vdd g s s sg13_lv_nmos w=136u l=0.13u ng=17 rfmode=1   ; 7 mA, gm near 55 mS into 50 ohm
XMs s bbuf vss vss sg13_lv_nmos w=136u l=0.5u ng=27   ; mirror sink, 1:68
XCout s out cap_cmim w=116u l=116u   ; 20 pF, under 0.2 dB at 1 GHz
.ends buffer
