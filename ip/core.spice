* drawn core: common-gate pair, feedforward, cancelling stage, combiner
.subckt core x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd vss
Xcg x gn gp dn dp bcgn bcgp vdd vss cg_stage
Xff x gn gp bff vdd vss feedforward
Xcs x y bcsn bcsp vdd vss cs_stage
Xcomb dn dp y bcombn bcombp vdd vss combiner
.ends core
