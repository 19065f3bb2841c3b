* Frovane top level
.subckt frovane rfin out code0 code1 code2 code3 az cmp_clk cmp vdd vss
* input network
XCdc rfin pin cap_cmim w=116u l=116u   ; 20 pF, under 0.2 dB at 1 GHz
XCin pin vss cap_cmim w=12u l=12u      ; 0.2 pF, first leg of the pi, x is the second
XL1 pin x coil l=1.5n                  ; series leg of the pi, about 0.5 pF at x
Xcore x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd vss core
Xbuf y out bbuf vdd vss buffer
Xbias bcgn bcgp bff bcombn bcombp bbuf bdet iref vdd vss bias
Xdac iref code0 code1 code2 code3 bcsn bcsp vdd vss dac
Xsense dn y az cmp_clk cmp bdet vdd vss sense
* estimated wire loads
Cwy y vss 20f
Cwdn dn vss 10f
.ends frovane
