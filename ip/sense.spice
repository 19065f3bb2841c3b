* Test-mode sense block
.subckt sense dn y az clk q bdet vdd vss

* taps
XCTDN dn tdn cap_cmim w=3.8u l=3.8u ; dn tap, 22 fF
XCTY y ty cap_cmim w=3.15u l=3.15u ; y tap, 15 fF, balance near code 6 at tt, 11.5 at ss_cold and 3 at ff_cold

* detector input bias
XRTDN tdn vss vss rppd w=0.5u l=78u ; 40 kohm to 0 V, under 0.1 % loss at 2.4 GHz
XRTY ty vss vss rppd w=0.5u l=78u ; same for the y tap

XMUX tdn ty az ina vdd vss tap_mux
XDETA ina outa bdet vdd vss detector
XDETB ty outb bdet vdd vss detector
XCMP outa outb clk az q bdet vdd vss comparator

.ends sense
