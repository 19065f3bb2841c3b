* complementary common-source cancelling stage
.subckt cs_stage x y bcsn bcsp vdd vss
XCn x ng cap_cmim w=26u l=26u   ; 1 pF, far above the gates
XCp x pg cap_cmim w=26u l=26u

* bias filters, 5 ns
XRn bcsn ng vss rppd w=0.5u l=10u
XRp bcsp pg vss rppd w=0.5u l=10u

* nMOS, cascoded
* Four instances in parallel divide the RF model's fixed gate resistance by four. The
* cascode keeps the nMOS gate-drain capacitance, multiplied by the gain, off y.
XMn0 cn ng vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1   ; 48 fingers in all, 1:48 of the DAC diode
XMn1 cn ng vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
XMn2 cn ng vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
XMn3 cn ng vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
XMk0 y bk cn vss sg13_lv_nmos w=24u l=0.13u ng=6 rfmode=1      ; 4 um fingers for less drain area on y, keeps cn near 0.25 V
XMk1 y bk cn vss sg13_lv_nmos w=24u l=0.13u ng=6 rfmode=1
XMk2 y bk cn vss sg13_lv_nmos w=24u l=0.13u ng=6 rfmode=1
XMk3 y bk cn vss sg13_lv_nmos w=24u l=0.13u ng=6 rfmode=1

* cascode gate, a slice of the cascode over 0.25 V, follows the code
XMbp bk bcsp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; current of 2 um of CS pMOS
XMbd bk bk bq vss sg13_lv_nmos w=2u l=0.13u ng=1               ; 2 um of cascode, same density and VGS
XRbq bq vss vss rppd w=0.5u l=12u                               ; 6.3 kohm, cn 0.1 to 0.35 V over codes and corners
XCbk bk vss cap_cmim w=20u l=20u

* pMOS, same current as the nMOS
XMp0 y pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 rfmode=1    ; 96 um, 1:48 of the DAC pMOS diode, VSG under 0.8 V at ss_hot
XMp1 y pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 rfmode=1
XMp2 y pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 rfmode=1
XMp3 y pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 rfmode=1
.ends cs_stage
