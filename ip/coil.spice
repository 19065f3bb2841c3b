* lumped coil, Q of 10 at 2.4 GHz
.subckt coil a b l=2n
L1 a mid {l}
R1 mid b {2*3.14159265*2.4e9*l/10}
.ends coil
