* inverter combiner with a fixed load and the DC loop on y
.subckt combiner dn dp y bcombn bcombp vdd vss
XCn dn ng cap_cmim w=13u l=13u   ; 0.25 pF against a few fF of gate
XCp dp pg cap_cmim w=13u l=13u
XRn bcombn ng vss rppd w=0.5u l=20u
XRp bcombp pg vss rppd w=0.5u l=20u
XMn y ng vss vss sg13_lv_nmos w=5.7u l=0.13u ng=3 rfmode=1   ; weight wn on dn, 0.5 mA, wn·RDn equal to wp·RDp at tt
XMp y pg vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 rfmode=1   ; weight wp on dp, 0.58 mA, dense for less gate on dp and drain on y
* fixed load, Thevenin to half the supply
XRup vdd y vss rppd w=4u l=9.6u    ; 640 ohm up and 530 ohm down, about 290 ohm at y
XRdn y vss vss rppd w=4u l=7.9u    ; sits y 55 mV below half the supply, so the loop pMOS keeps 80 uA at ff_cold and little noise elsewhere
* DC loop: holds y at half the supply with a small pMOS carrying only the imbalance
XRy y ys vss rppd w=0.5u l=20u        ; 10k, keeps the tone off the amplifier
XRr1 vdd ref vss rppd w=0.5u l=40u    ; reference divider, half the supply
XRr2 ref vss vss rppd w=0.5u l=40u
XMt tail bcombn vss vss sg13_lv_nmos w=1u l=0.5u
XMa1 m ys tail vss sg13_lv_nmos w=10u l=0.5u ng=2
XMa2 fb ref tail vss sg13_lv_nmos w=10u l=0.5u ng=2   ; y above ref raises fb and cuts the trim pMOS
XMl1 m m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMl2 fb m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMy y fb vdd vdd sg13_lv_pmos w=32u l=0.2u ng=16   ; 0.03 to 0.65 mA over codes and corners with fb above 0.3 V, short for a small drain on y
XCfb fb vss cap_cmim w=60u l=60u
.ends combiner
