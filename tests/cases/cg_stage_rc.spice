* cg_stage as an RC extraction would give it: M1 in three pieces with new names
.subckt cg_stage in dcg vbcg vbsrc vss
X0 dcg__a_10_20#n1 vbcg in__a_5_5#n2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
+ ad=5.8 as=5.8 pd=42 ps=42
X1 in vbcg dcg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=42 ps=42 $ swapped drain and source
X2 dcg vbcg in__a_5_5#n3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=42 ps=42
X3 in__a_5_5#n2 vbsrc sdeg vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23 as=26 pd=165 ps=185
X4 vss vbcg vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20 ps=20
X5 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=64
R0 dcg dcg__a_10_20#n1 12.5
R1 in in__a_5_5#n2 8.1
R2 in in__a_5_5#n3 7.9
C0 dcg vss 2.1f
C1 in__a_5_5#n2 vss 1.3f
.ends
