* Clocked comparator with four auto-zeroed preamplifier stages, a StrongARM latch and an SR latch
.subckt comparator inp inn clk az q bdet vdd vss

* control buffers
XAZ1P azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; min inverter
XAZ1N azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XAZ2P azd azb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; min inverter
XAZ2N azd azb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XCK1P clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; min inverter
XCK1N clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XCK2P clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the latch tail and resets
XCK2N clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the latch tail and resets

* preamplifier
* Each stage has its own coupling capacitors and closes each input device into a diode
* through a pMOS switch while az is high. Every stage stores the output of the one before
* it in the same phase, so only the last stage's residue and the latch offset, divided by
* the gain ahead of them, remain at the input. The half-size dummies take back the
* switches' channel charge.

* stage 1
XC1P inp g1p cap_cmim w=8u l=8u ; 100 fF, settles through the detector output within the auto-zero phase
XC1N inn g1n cap_cmim w=8u l=8u ; 100 fF, as XC1P
XM1P x1n g1p s1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion at 2.5 uA, gain about 5 with the load
XM1N x1p g1n s1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matches XM1P
XT1 s1 bdet vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA tail
XR1P vdd x1n vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XR1N vdd x1p vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XS1P g1p azb x1n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; small, its charge mismatch goes straight to the input
XS1N g1n azb x1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; small, its charge mismatch goes straight to the input
XD1P g1p azd g1p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; half of XS1P
XD1N g1n azd g1n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; half of XS1N

* stage 2
XC2P x1p g2p cap_cmim w=8u l=8u ; 100 fF
XC2N x1n g2n cap_cmim w=8u l=8u ; 100 fF
XM2P x2n g2p s2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion at 2.5 uA, gain about 5 with the load
XM2N x2p g2n s2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matches XM2P
XT2 s2 bdet vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA tail
XR2P vdd x2n vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XR2N vdd x2p vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XS2P g2p azb x2n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XS2N g2n azb x2p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XD2P g2p azd g2p vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS2P
XD2N g2n azd g2n vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS2N

* stage 3
XC3P x2p g3p cap_cmim w=8u l=8u ; 100 fF
XC3N x2n g3n cap_cmim w=8u l=8u ; 100 fF
XM3P x3n g3p s3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion at 2.5 uA, gain about 5 with the load
XM3N x3p g3n s3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matches XM3P
XT3 s3 bdet vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA tail
XR3P vdd x3n vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XR3N vdd x3p vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XS3P g3p azb x3n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XS3N g3n azb x3p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XD3P g3p azd g3p vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS3P
XD3N g3n azd g3n vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS3N

* stage 4
XC4P x3p g4p cap_cmim w=8u l=8u ; 100 fF
XC4N x3n g4n cap_cmim w=8u l=8u ; 100 fF
XM4P x4n g4p s4 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion at 2.5 uA, gain about 5 with the load
XM4N x4p g4n s4 vss sg13_lv_nmos w=8u l=0.5u ng=2 ; matches XM4P
XT4 s4 bdet vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA tail
XR4P vdd x4n vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XR4N vdd x4p vss rppd w=0.5u l=234u ; 120 kohm, 0.3 V drop
XS4P g4p azb x4n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XS4N g4n azb x4p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum width that settles the az loop in time
XD4P g4p azd g4p vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS4P
XD4N g4n azd g4n vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; half of XS4N

* StrongARM latch
* The inner nodes are reset too, so no charge from the previous decision stays in the
* latch. That reset kicks the last stage's outputs upwards. Without the capacitors below,
* the kick reached 0.4 V above vdd, opened that stage's az switches and moved its stored
* offset after every decision.
XCX4P x4p vss cap_cmim w=6.3u l=6.3u ; 60 fF, keeps the kick within 0.3 V of vdd
XCX4N x4n vss cap_cmim w=6.3u l=6.3u ; 60 fF, keeps the kick within 0.3 V of vdd
XL1 da x4p tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ; input pair, large for low offset
XL2 db x4n tail vss sg13_lv_nmos w=4u l=0.5u ng=2 ; input pair, large for low offset
XLT tail clkd vss vss sg13_lv_nmos w=1u l=0.25u ng=1 ; clocked tail, slow enough for the input pair to act first
XL3 oa ob da vss sg13_lv_nmos w=2u l=0.25u ng=1 ; cross-coupled nMOS
XL4 ob oa db vss sg13_lv_nmos w=2u l=0.25u ng=1 ; cross-coupled nMOS
XL5 oa ob vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 ; cross-coupled pMOS
XL6 ob oa vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 ; cross-coupled pMOS
XL7 oa clkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reset
XL8 ob clkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reset
XL9 da clkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reset
XL10 db clkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reset

* output latch
* Equal inverters buffer oa and ob. Loading them with the SR latch directly made the
* latch favour the previous decision by about 30 mV at the last stage. az forces q low.
XBAP sa oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; min inverter
XBAN sa oa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XBBP sb ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; min inverter
XBBN sb ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XN1A p1 sb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XN1B p2 qn p1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XN1C qh az p2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; three in series
XN1D qh sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min gate
XN1E qh qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min gate
XN1F qh az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min gate
XN2A p3 sa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series
XN2B qn qh p3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series
XN2C qn sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min gate
XN2D qn qh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min gate
XQ1P qo qh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; min inverter
XQ1N qo qh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; min inverter
XQ2P q qo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output drive
XQ2N q qo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output drive

.ends comparator
