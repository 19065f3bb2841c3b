* drawn core: common-gate pair, feedforward, cancelling stage, combiner
.subckt core x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd vss
Xcg x gn gp dn dp bcgn bcgp vdd vss cg_stage
Xff x gn gp bff vdd vss feedforward
Xcs x y bcsn bcsp vdd vss cs_stage
Xcomb dn dp y bcombn bcombp vdd vss combiner
* estimated wire loads
Cwx x vss 20f
Cwgn gn vss 5f
Cwgp gp vss 5f
Cwdn dn vss 5f
Cwdp dp vss 5f
Cwy y vss 15f
.ends core
