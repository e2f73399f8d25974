.subckt bias vdd vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt
X1 dgm na sgm vss sky130_fd_pr__nfet_01v8 w=3 l=2
X2 sgm na dgm vss sky130_fd_pr__nfet_01v8 w=3 l=2
X3 na na vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
X4 dgm na vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
X5 dgm dgm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
R1 sgm vss 20k
.ends bias
.subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7
xbias vdd vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt bias
.ends lna
