* Tap selector for detector A, with a stand-in load on the y tap
.subckt tap_mux a b az out vdd vss

* select inverter
XMIP azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives three small gates
XMIN azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives three small gates

* pass switches
* Both taps sit at 0 V. Plain nMOS switches then have the whole supply as gate drive at
* every corner, where a pMOS half would add capacitance and no conduction.
XSA a azb out vss sg13_lv_nmos w=1u l=0.13u ng=1 ; dn tap, about 1 kohm against 7 fF
XSB b az out vss sg13_lv_nmos w=1u l=0.13u ng=1 ; y tap during auto-zero, same as XSA

* stand-in load
* While detector A listens to the dn tap, the y tap carries this load in its place. The
* y tone at detector B is then the same in both phases, and gain mismatch between the
* detectors cannot turn the change of phase into an offset.
XSD b azb standin vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as XSB
XSX standin vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off, stands for the junction of XSA
XCD standin vss cap_cmim w=1.95u l=1.95u ; 6 fF, the input capacitance of a detector

* division trim
* MIM makes up the same share of the capacitance on both tap nodes with this load. The
* tap ratio then holds when the MIM corner moves against the MOS and resistor parasitics.
XCSH b vss cap_cmim w=3.6u l=3.6u ; 20 fF

.ends tap_mux
