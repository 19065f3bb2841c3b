Hot series resistor as the only noise source
V1 in 0 dc 0 ac 1
Rs in a 50 noisy=0
Rx a out 50
Rl out 0 50 noisy=0
.temp 105
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 dec 10 100meg 10g
setplot noise1
wrdata nf_resistor.txt inoise_spectrum
.endc
.end
