* active feedforward inverter driving both common-gate gates
.subckt feedforward x gn gp bff vdd vss
* input coupling
XCn x ng cap_cmim w=26u l=26u   ; 1 pF against about 60 fF of gate
XCp x pg cap_cmim w=26u l=26u
XRn bff ng vss rppd w=0.5u l=20u    ; nMOS gate from the bias mirror
XRp out pg vss rppd w=0.5u l=20u    ; pMOS gate held by the output, sets out at DC
* inverter
XMn out ng vss vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1   ; 1:20 of the bff diode, 1.0 mA, keeps 0.2 V above VDSsat at ss_hot
XMp out pg vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 rfmode=1   ; low VSG, so out stays near 0.45 V at 1.08 V
* RF load
XRL out ld vss rppd w=3u l=1u   ; dominates the load, boost near 1.4
XCL ld vss cap_cmim w=58u l=58u   ; 5 pF, flat load from 1 GHz up
* output coupling to the pair's gates
XCgn out gn cap_cmim w=18u l=18u
XCgp out gp cap_cmim w=18u l=18u
.ends feedforward
