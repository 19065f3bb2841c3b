* Envelope detector with a source-coupled rectifier pair and an RC output
.subckt detector in out bdet vdd vss

* bias currents
XMR pbias bdet vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA, half the bdet diode
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode for the pMOS sources
XMP1 gbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 2.5 uA into the replica
XMT common bdet vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA tail, sets the gain

* gate bias replica
* The replica runs at the pair's current density over a 0.2 V source drop. The gate bias
* then follows the pair's threshold and leaves the tail 0.2 V to work with.
XMD gbias gbias replica vss sg13_lv_nmos w=2u l=0.13u ng=2 ; half the pair's width at half its current
XRS replica vss vss rppd w=0.5u l=156u ; 80 kohm, 0.2 V at 2.5 uA
XCB gbias vss cap_cmim w=11.5u l=11.5u ; 200 fF, keeps the tone off the reference gate

* input coupling
XCC in gate cap_cmim w=5.2u l=5.2u ; 40 fF, keeps 85 % of the tone on the gate
XRG gate gbias vss rppd w=0.5u l=58u ; 30 kohm, under 1 % loss at 2.4 GHz

* rectifier pair
* The tail fixes the pair's total current, so the rectified current does not depend on
* the pair's threshold mismatch to first order. Both detectors keep the same gain when
* the tone level moves between auto-zero and the decisions.
XM1 out gate common vss sg13_lv_nmos w=4u l=0.13u ng=4 ; weak inversion at 5 uA with little gate capacitance
XM2 refout gbias common vss sg13_lv_nmos w=4u l=0.13u ng=4 ; reference half, no tone
XCS common vss cap_cmim w=16.3u l=16.3u ; 400 fF, holds the common source still at 2.4 GHz

* loads
* A pMOS source carries half of each side's current. The resistor then sees half the
* current and can be twice as large for the same 0.25 V drop, which doubles the gain.
XMP2 out pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 2.5 uA share of XM1
XRL vdd out vss rppd w=0.5u l=234u ; 120 kohm load
XCL out vss cap_cmim w=9.7u l=9.7u ; 140 fF, time constant about 18 ns with the load
XMP3 refout pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; matching share of XM2
XRR vdd refout vss rppd w=0.5u l=234u ; same drain voltage on both halves

.ends detector
