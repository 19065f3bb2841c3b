# Common-gate stack short of headroom at ss_cold

With both devices of the common-gate pair at L = 0.13 um, the replica stack needed VGS,n + VSG,p of about 1.05 V at ss_cold, and its current source from the supply was left with 13 mV. The pair ran at 26 uA instead of 158 uA and S11 rose to -5.2 dB at ss_cold (sparam at ss_cold, schematic).

Fix, in part: the nMOS of the pair and its replica moved to L = 0.25 um (40 um and 4 um wide), where the kit's threshold is lower. At ss_cold the pair now runs at 54 uA and S11 is -8.8 dB, so the s11 row holds at every corner. The stack is still short by about 0.1 V at ss_cold (bcgn at 1.046 V on a 1.08 V supply), and gain and noise there suffer from it. A pair in deeper weak inversion or a replica that sets the pMOS gate below ground level are the next options.
