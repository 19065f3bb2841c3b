Asymmetric lossy two-port for the S-parameter measurement
R1 p1 0 100
R2 p1 m 30
L1 m p2 2n
C1 p2 0 0.5p
R3 p2 0 200
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 50 100meg 21g
wrdata sp_network.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
