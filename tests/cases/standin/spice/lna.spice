.subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3
xbias vdd vss iref nb pb vbcg bias
xcg in dcg vbcg nb vss cg_stage
xcs in dcs csb vss cs_stage
xdac vdd vss pb csb trim0 trim1 trim2 trim3 trim_dac
xload vdd vss dcg dcs outp outn nb loads
.ends lna
