* complementary common-source cancelling stage
.subckt cs_stage x y bcsn bcsp vdd vss

* coupling, bottom plate on the gate
* At 4 pF each gate sees about 0.93 of x over the band. The bottom plate's own
* capacitance to substrate then loads the gate and not x.
XCn x ng cap_cmim w=51u l=51u   ; 4 pF
XCp x pg cap_cmim w=51u l=51u

* bias filters, about 25 ns with the coupling
XRn bcsn ng vss rppd w=0.5u l=10u   ; 5.3 kohm
XRp bcsp pg vss rppd w=0.5u l=10u

* nMOS and its cascode
* Four instances in parallel divide the RF model's fixed gate resistance by four.
XMn0 cn ng vss vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1   ; 128 um, 32 fingers of the DAC diode
XMn1 cn ng vss vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1
XMn2 cn ng vss vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1
XMn3 cn ng vss vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1
XMk0 y bk cn vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1     ; half the CS width, for less drain on y
XMk1 y bk cn vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XMk2 y bk cn vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XMk3 y bk cn vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1

* nMOS cascode gate
* A slice of the cascode at five times its density sets cn by its extra VGS, which
* grows slowly with the code. A drop across a resistor alone grows with the current
* and left the CS device in triode at the top code or at the bottom one.
XMbp bk bcsp vdd vdd sg13_lv_pmos w=8.6u l=0.13u ng=2      ; 1.4 CS pMOS fingers of current
XMbd bk bk bq vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; 0.6 um, narrower fails the Metal1 area rule
XRbq bq vss vss rppd w=2u l=4u                            ; 0.5 kohm, the rest of cn
XCbk bk vss cap_cmim w=20u l=20u

* pMOS and its cascode
XMp0 cp pg vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 rfmode=1   ; 192 um, 32 fingers of the DAC pMOS diode
XMp1 cp pg vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 rfmode=1
XMp2 cp pg vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 rfmode=1
XMp3 cp pg vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 rfmode=1
XMq0 y pk cp vdd sg13_lv_pmos w=32u l=0.13u ng=8 rfmode=1     ; 128 um, keeps the CS pMOS Miller capacitance off its gate
XMq1 y pk cp vdd sg13_lv_pmos w=32u l=0.13u ng=8 rfmode=1
XMq2 y pk cp vdd sg13_lv_pmos w=32u l=0.13u ng=8 rfmode=1
XMq3 y pk cp vdd sg13_lv_pmos w=32u l=0.13u ng=8 rfmode=1

* pMOS cascode gate, the same scheme from the nMOS side
XMbn pk bcsn vss vss sg13_lv_nmos w=4u l=0.13u ng=1       ; one CS nMOS finger
XMbe pk pk pq vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
XRbp vdd pq vss rppd w=2u l=4u
XCpk pk vdd cap_cmim w=20u l=20u
.ends cs_stage
