.subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7
xbias vdd vss iref nb pb vbcg bias
xcg in dcg vbcg nb vss cg_stage
xcs in dcs csb vss cs_stage
xdac vdd vss pb csb trim0 trim1 trim2 trim3 trim_dac
xload vdd vss dcg dcs outp outn nb loads
xstep1 outp outn t1 vss step_shunt
xstep2 outp outn t2 vss step_shunt
xstep3 outp outn t3 vss step_shunt
xstep4 outp outn t4 vss step_shunt
xstep5 outp outn t5 vss step_shunt
xstep6 outp outn t6 vss step_shunt
xstep7 outp outn t7 vss step_shunt
.ends lna
