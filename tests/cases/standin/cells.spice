* Small stand-in for the amplifier, for the ngspice smoke tests

.subckt bias vdd vss iref nb pb vbcg
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 pb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 vbcg pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrep vbcg vbcg rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep rep vss vss sky130_fd_pr__res_high_po w=0.35 l=31.6
xrnb iref nb vss sky130_fd_pr__res_high_po w=0.35 l=53
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends bias

* M1 is split in two, one of them with drain and source swapped
.subckt cg_stage in dcg vbcg vbsrc vss
xm1a dcg vbcg in vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3
+ ad=2.9 as=2.9 pd=20 ps=20
xm1b in vbcg dcg vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=20 ps=20
xmb in vbsrc vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60 ps=60
xmcap vss vbcg vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20 ps=20
cw_dcg dcg vss 10f
.ends cg_stage

.subckt cs_stage in dcs csb vss
xcc in g sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrb csb g vss sky130_fd_pr__res_high_po w=0.35 l=107
xm2 dcs g vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.4 as=4.4 pd=36 ps=36
xmd csb csb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends cs_stage

.subckt loads vdd vss dcg dcs outp outn nb
xr1 vdd dcg vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xr2 vdd dcs vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xsfp vdd dcg outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40 ps=40
xsfn vdd dcs outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40 ps=40
xsip outp nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17 as=17 pd=120 ps=120
xsin outn nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17 as=17 pd=120 ps=120
.ends loads

.subckt trim_leg vdd vss pb csb trim scale=1
xinvp trim_b trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn trim_b trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc leg pb vdd vdd sky130_fd_pr__pfet_01v8 w={0.5 * scale} l=1 ad=0.3 as=0.3 pd=3 ps=3
xms csb trim_b leg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump vss trim leg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_leg

.subckt trim_dac vdd vss pb csb trim0 trim1 trim2 trim3
xbase csb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.9 as=0.9 pd=7 ps=7
xb0 vdd vss pb csb trim0 trim_leg scale=1
xb1 vdd vss pb csb trim1 trim_leg scale=2
xb2 vdd vss pb csb trim2 trim_leg scale=4
xb3 vdd vss pb csb trim3 trim_leg scale=8
.ends trim_dac

* a crude gain step: each line high shunts the outputs through a switch and 2 k
.subckt step_shunt outp outn line vss
xsw outp line mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr mid outn vss sky130_fd_pr__res_high_po w=0.35 l=2.15
.ends step_shunt
