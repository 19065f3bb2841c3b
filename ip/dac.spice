* 4-bit binary current DAC into the common-source mirror diode
.subckt dac iref code0 code1 code2 code3 bcs vdd vss
* bit inverters
XMi0p nb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi0n nb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi1p nb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi1n nb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi2p nb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi2n nb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi3p nb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMi3n nb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
* base, twelve units of the bias pMOS finger (60 uA, 2 mA in the CS nMOS)
XMb0 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb1 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb2 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb3 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb4 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb5 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb6 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb7 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb8 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb9 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb10 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
XMb11 bcs iref vdd vdd sg13_lv_pmos w=2u l=1u
* binary branches of 1.4 um units (3.5 uA a code) and their switches
XMu0_0 s0 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMs0 bcs nb0 s0 vdd sg13_lv_pmos w=1u l=0.13u
XMu1_0 s1 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu1_1 s1 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMs1 bcs nb1 s1 vdd sg13_lv_pmos w=2u l=0.13u
XMu2_0 s2 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu2_1 s2 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu2_2 s2 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu2_3 s2 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMs2 bcs nb2 s2 vdd sg13_lv_pmos w=4u l=0.13u
XMu3_0 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_1 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_2 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_3 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_4 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_5 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_6 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMu3_7 s3 iref vdd vdd sg13_lv_pmos w=1.4u l=1u
XMs3 bcs nb3 s3 vdd sg13_lv_pmos w=8u l=0.13u
* mirror diode of the common-source nMOS, 1:33
XMd bcs bcs vss vss sg13_lv_nmos w=1.2u l=0.13u
XCd bcs vss cap_cmim w=20u l=20u
.ends dac
