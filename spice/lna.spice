.subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3
xcg in dcg vbcg vbsrc vss cg_stage
xcs vdd in dcs vbcs vbp vss cs_stage
xload vdd dcg dcs vss loads
xdac vdd vss vbunit trim0 trim1 trim2 trim3 vbcs trim_dac
xbias vdd vss iref vbsrc vbcg vbunit vbp vbf vbsink bias
xfolp vdd vss dcg outp vbf vbsink follower
xfoln vdd vss dcs outn vbf vbsink follower
.ends lna
