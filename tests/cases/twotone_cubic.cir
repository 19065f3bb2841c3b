Two tones of -30 dBm each through a cubic polynomial
V1 s 0 dc 0 sin(0 10m 2.35g)
V2 in s dc 0 sin(0 10m 2.45g)
* Products are written out because ngspice evaluates x^3 as |x|^3
B1 out 0 v = 10*v(in) + 2*v(in)*v(in) - 3*v(in)*v(in)*v(in)
R1 out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 40n 0 1p
linearize v(out)
wrdata twotone_cubic.txt v(out)
.endc
.end
