* complementary common-source cancelling stage
.subckt cs_stage x y bcs fb vdd vss
XCn x ng cap_cmim w=26u l=26u   ; 1 pF, far above the gate
XCp x pg cap_cmim w=26u l=26u
* bias filter, about 5 ns, settles inside one trial cycle
XRn bcs ng vss rppd w=0.5u l=10u
XRp fb pg vss rppd w=0.5u l=10u    ; 5k, puts the y loop's second pole near 30 MHz
XMn y ng vss vss sg13_lv_nmos w=40u l=0.13u ng=5 rfmode=1   ; 2 to 3.7 mA over the codes, 1:33 of the DAC diode
XMp y pg vdd vdd sg13_lv_pmos w=90u l=0.13u ng=11 rfmode=1  ; carries what the pull-up does not, fb near 0.5 V
.ends cs_stage
