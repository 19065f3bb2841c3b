* inverter combiner with the DC loop on y
.subckt combiner dn dp y bcomb fb vdd vss
XCn dn ng cap_cmim w=18u l=18u   ; 0.5 pF
XCp dp pg cap_cmim w=18u l=18u
XRn bcomb ng vss rppd w=0.5u l=20u
XRp fb pg vss rppd w=0.5u l=10u    ; 5k, puts the y loop's second pole near 30 MHz
XMn y ng vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1   ; 2.3 mA in strong inversion, 12 mS weight on dn
XMp y pg vdd vdd sg13_lv_pmos w=24u l=0.13u ng=3 rfmode=1     ; small to keep the dp pole high
* fixed load
XRpu vdd y vss rppd w=4u l=3u    ; about 210 ohm, also carries 2.9 mA so the pMOS devices stay small
* DC loop: holds y at half the supply, so the CS devices keep their VDS as the code moves
XRy y ys vss rppd w=0.5u l=20u        ; 10k, keeps the tone off the amplifier
XRr1 vdd ref vss rppd w=0.5u l=40u    ; reference divider, half the supply
XRr2 ref vss vss rppd w=0.5u l=40u
XMt tail bcomb vss vss sg13_lv_nmos w=1u l=0.5u      ; 60 uA tail from bcomb
XMa1 m ys tail vss sg13_lv_nmos w=10u l=0.5u ng=2    ; weak inversion, leaves the tail 0.2 V
XMa2 fb ref tail vss sg13_lv_nmos w=10u l=0.5u ng=2  ; y above ref raises fb and cuts the pMOS current
XMl1 m m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMl2 fb m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XCfb fb vss cap_cmim w=100u l=100u    ; 15 pF, dominant pole of the loop, 60 degrees at ff_cold needs it
.ends combiner
