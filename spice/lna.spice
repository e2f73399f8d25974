.subckt lna vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7
xcg in dcg vbcg vbsrc vss cg_stage
xcs vdd in dcs vbcs vbp vss cs_stage
xload vdd dcg dcs vss loads
xdac vdd vss vbunit trim0 trim1 trim2 trim3 vbcs trim_dac
xbias vdd vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt bias
xtgc vdd vss dcg dcs op on vbg vbt t1 t2 t3 t4 t5 t6 t7 tgc_stage
xfolp vdd vss op outp vbsink follower
xfoln vdd vss on outn vbsink follower

* WIRES BETWEEN BLOCKS
* Route lengths for the blocks in one row, 430 um long (bias, trim_dac, cs_stage,
* loads, cg_stage, with tgc_stage and the followers above the loads), at 0.1 fF/um
* on metal2 and metal3. The drawn blocks carry their own wiring in their extracted netlists.
cw_in in vss 30f        $ 300 um, cg_stage to the Cc2 bus at the top of cs_stage
cw_dcg dcg vss 15f      $ 150 um, loads to cg_stage and tgc_stage
cw_dcs dcs vss 15f      $ 150 um, loads to cs_stage and tgc_stage
cw_op op vss 5f         $ 50 um, tgc_stage to the outp follower
cw_on on vss 5f         $ 50 um, tgc_stage to the outn follower
cw_vbcs vbcs vss 24f    $ 180 um, trim_dac across cs_stage to its pin, and 60 um to bias
cw_vbcg vbcg vss 40f    $ 400 um, bias to cg_stage at the far end
cw_vbsrc vbsrc vss 40f  $ 400 um
cw_vbunit vbunit vss 6f $ 60 um, bias to trim_dac
cw_vbp vbp vss 30f      $ 300 um, bias to the bleed in cs_stage
cw_vbsink vbsink vss 35f $ 350 um, bias to both followers
cw_vbg vbg vss 35f      $ 350 um, bias to tgc_stage
cw_vbt vbt vss 35f      $ 350 um
.ends lna
