* 4-bit current DAC in equal ratio steps into the common-source mirror diodes
.subckt dac iref code0 code1 code2 code3 bcsn bcsp vdd vss

* Each stage copies its input and adds m/n of it when its bit is set, so the code
* multiplies the current instead of adding to it. The counts below give r = 1.075 a
* code and 2.95:1 over the 16 codes (2.8:1 measured at tt), and I0 = i0 x 5 uA x g
* = 40 uA at code 0. To change r, change the n and m pairs together. To change I0,
* change i0 or g.
.param i0=2 g=4 na=13 ma=1 nb=13 mb=2 nc=9 mc=7 nd=3 md=1

* bit inverters
XMi0p nb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; bit 0 inverted
XMi0n nb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; bit 0 inverted
XMi1p nb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; bit 1 inverted
XMi1n nb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; bit 1 inverted
XMi2p nb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; bit 2 inverted
XMi2n nb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; bit 2 inverted
XMi3p nb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; bit 3 inverted
XMi3n nb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; bit 3 inverted
XMj0p b0 nb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; bit 0 buffered, for an nMOS switch
XMj0n b0 nb0 vss vss sg13_lv_nmos w=0.3u l=0.13u      ; bit 0 buffered
XMj3p b3 nb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; bit 3 buffered, for an nMOS switch
XMj3n b3 nb3 vss vss sg13_lv_nmos w=0.3u l=0.13u      ; bit 3 buffered

* input from the constant-gm cell
XMin na iref vdd vdd sg13_lv_pmos w={i0*2u} l=1u ng={i0}   ; i0 fingers of the 5 uA bias unit, 10 uA

* stage A, nMOS, bit 0, ratio 1 + 1/13
* The nMOS units are long and narrow so that the diode sits near the 0.6 V that its
* copies see. Short units ran at 0.3 V and their gain moved with the code.
XMAd na na vss vss sg13_lv_nmos w={na*0.5u} l=4u ng={na}   ; diode, 0.8 uA a 0.5u/4u finger
XMAo pb na vss vss sg13_lv_nmos w={na*0.5u} l=4u ng={na}   ; 1:1 copy
XMAx sa na vss vss sg13_lv_nmos w={ma*0.5u} l=4u ng={ma}   ; extra ma/na
XMAs pb b0 sa vss sg13_lv_nmos w=1u l=0.13u                ; switch, under 30 mV

* stage B, pMOS, bit 1, ratio 1 + 2/13
XMBd pb pb vdd vdd sg13_lv_pmos w={nb*2u} l=2u ng={nb}     ; diode, 0.8 uA a 2u/2u finger
XMBo nc pb vdd vdd sg13_lv_pmos w={nb*2u} l=2u ng={nb}     ; 1:1 copy
XMBx sb pb vdd vdd sg13_lv_pmos w={mb*2u} l=2u ng={mb}     ; extra mb/nb
XMBs nc nb1 sb vdd sg13_lv_pmos w=1u l=0.13u               ; switch

* stage C, nMOS, bit 3, ratio 1 + 7/9
XMCd nc nc vss vss sg13_lv_nmos w={nc*0.5u} l=4u ng={nc}   ; diode, 1.3 uA a 0.5u/4u finger
XMCo pd nc vss vss sg13_lv_nmos w={nc*0.5u} l=4u ng={nc}   ; 1:1 copy
XMCx sc nc vss vss sg13_lv_nmos w={mc*0.5u} l=4u ng={mc}   ; extra mc/nc
XMCs pd b3 sc vss sg13_lv_nmos w=2u l=0.13u                ; switch

* stage D, pMOS, bit 2, ratio 1 + 1/3, and the gain g into the diode
XMDd pd pd vdd vdd sg13_lv_pmos w={nd*2u} l=1u ng={nd}         ; diode, 2u/1u fingers to leave headroom over XMd
XMDo bcsn pd vdd vdd sg13_lv_pmos w={g*nd*2u} l=1u ng={g*nd}   ; g:1 copy
XMDx sd pd vdd vdd sg13_lv_pmos w={g*md*2u} l=1u ng={g*md}     ; extra md/nd at the same gain
XMDs bcsn nb2 sd vdd sg13_lv_pmos w=4u l=0.13u                 ; switch

* copy for the pMOS side
* One CS nMOS finger copied from bcsn feeds the pMOS diode, so the pMOS side follows the
* nMOS side at every code. A chain of long copies ran out of headroom at ss_hot.
XMc bcsp bcsn vss vss sg13_lv_nmos w=4u l=0.13u           ; one finger of the CS nMOS

* mirror diodes of the CS stage
XMd bcsn bcsn vss vss sg13_lv_nmos w=4u l=0.13u           ; one finger of the CS nMOS, 1:32
XMpd bcsp bcsp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1     ; one finger of the CS pMOS, 1:32
XCdn bcsn vss cap_cmim w=20u l=20u                        ; 0.6 pF filter
XCdp bcsp vdd cap_cmim w=20u l=20u                        ; 0.6 pF filter
.ends dac
