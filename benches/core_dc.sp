Core supply current at fixed bias voltages
* bias ports at their typical operating point, pMOS gates referred to the supply
Vdd vdd 0 {vdd}
Vbcgn bcgn 0 0.787
Vbcgp bcgp 0 {vdd-0.776}
Vbff bff 0 0.609
Vbcsn bcsn 0 0.573
Vbcsp bcsp 0 {vdd-0.595}
Vbcombn bcombn 0 0.789
Vbcombp bcombp 0 {vdd-0.786}
Xdut x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd 0 core

* input as in the amplifier, through its blocking capacitor
Cdc rfin x 20p
Rs rfin 0 50

.control
save i(Vdd) v(x) v(y)
op
let idd_ma = -i(Vdd)*1000
echo "idd_ma = $&idd_ma"
.endc
.end
