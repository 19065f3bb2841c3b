* source follower into 50 ohm
.subckt buffer y out bbuf vdd vss
XCin y g cap_cmim w=26u l=26u        ; 1 pF
XRg vdd g vss rppd w=0.5u l=20u      ; gate held near vdd
XMf vdd g s vss sg13_lv_nmos w=200u l=0.13u ng=25 rfmode=1   ; 9 mA, gm near 75 mS into 50 ohm
XMs s bbuf vss vss sg13_lv_nmos w=200u l=0.5u ng=40   ; mirror sink, 1:100
XCout s out cap_cmim w=116u l=116u   ; 20 pF, under 0.2 dB at 1 GHz
.ends buffer
