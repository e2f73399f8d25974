.subckt bias vdd vss iref vbsrc vbcg vbunit vbp vbsink vbcs vbg vbt

* REFERENCE MIRROR
* 5 uA units, two in the diode for the 10 uA reference. L = 4 puts them in strong
* inversion, which cuts the mismatch of the DAC current (eleven units) against iref.
xnref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit1 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit2 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit3 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit4 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit5 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit6 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit7 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit8 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit9 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit10 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnunit11 dunit iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnfeed dfeed iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PFET FEEDS
* Wide and long for a Vdsat near 0.1 V, because the vbcg and vbg stacks leave
* about 0.3 V across these pfets at 1.71 V and 0 C.
xpfeed dfeed dfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpsrc dsrc dfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpcg dcg dfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpsink dsink dfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpgain dgain dgm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xptail dtail dgm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CONSTANT-GM REFERENCE FOR THE TIME-GAIN STAGE
* The pair's 1/gm sits in series with its poly degeneration, so a current fixed by iref lets the
* steps shrink where the poly is low or the pair hot. A beta multiplier sets I = n Vt ln(8) / R_B
* instead, and the pair's gm follows the poly and temperature of R_B.
xpgm_a na dgm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpgm_b dgm dgm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xngm_a na na vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngm_b dgm na sgm vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=8 ad=3.48 as=4.35 pd=27.48 ps=34.35
xrgm sgm vss vss sky130_fd_pr__res_high_po w=1.41 l=100

* start-up, a trickle of about 1 % from the reference feed, so the loop cannot rest at zero
xpstart na dfeed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT SOURCE REPLICA
* one 10 um finger of M3 at 5 uA on 4 x 15 k in series, so M3 runs at 88 uA on its 3.4 k
xnsrc dsrc dsrc ssrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsrc1 ssrc rsrc1 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrsrc2 rsrc1 rsrc2 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrsrc3 rsrc2 rsrc3 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrsrc4 rsrc3 vss vss sky130_fd_pr__res_high_po w=1.41 l=64

* vbsrc filter, 800 k and 3 pF (70 kHz)
xrfsrc dsrc vbsrc vss sky130_fd_pr__res_high_po w=0.35 l=800
* one 27 x 27 um stack holds the two former 27 um devices
xcfsrc1 vbsrc vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcfsrc2 vss vbsrc sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27

* COMMON GATE REPLICA
* M1 current density at 5 uA, on 90 k (6 units in series), so V(in) = 5 uA x 90 k
xncg dcg dcg scg vss sky130_fd_pr__nfet_01v8 w=13.6 l=0.5 ad=3.94 as=3.94 pd=27.78 ps=27.78
xrcg1 scg rcg1 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrcg2 rcg1 rcg2 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrcg3 rcg2 rcg3 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrcg4 rcg3 rcg4 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrcg5 rcg4 rcg5 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrcg6 rcg5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64

* vbcg filter, 100 k and 30 pF
* M1 couples about 1.5 pF of the input onto vbcg, so the gate needs 30 pF
* to follow the input by less than 5 % at 7 MHz and keep the input match.
xrfcg dcg vbcg vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfcg vss vbcg vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAC UNIT DIODE
* 21 DAC units at 55 uA, 2.62 uA each, which centres the window between ff_cold and ss_hot
xpunit1 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit2 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit3 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit4 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit5 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit6 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit7 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit8 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit9 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit10 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit11 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit12 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit13 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit14 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit15 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit16 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit17 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit18 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit19 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit20 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit21 dunit dunit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbunit filter, 600 k and 1.5 pF to vdd
xrfunit dunit vbunit vss sky130_fd_pr__res_high_po w=0.35 l=600
* A 13.67 x 27 um stack gives the 1.49 pF of the former 27 um device and lines up with the 27 um stacks.
xcfunit1 vbunit vdd sky130_fd_pr__cap_mim_m3_1 w=13.67 l=27
xcfunit2 vdd vbunit sky130_fd_pr__cap_mim_m3_2 w=13.33 l=27

* BLEED DIODE
* Fed by one finger of M2 on vbcs, so the bleed follows M2's current over the codes and dcs
* keeps its headroom at code 15. The 3 um diode against the bleed's 17 um fingers gives
* 42 % of M2's current at code 0 and 48 % at code 15 (tt), a drift of their thresholds.
xntrack dbleed vbcs vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58
xpbleed dbleed dbleed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* vbp filter, 800 k and 3 pF to vdd (70 kHz)
xrfbleed dbleed vbp vss sky130_fd_pr__res_high_po w=0.35 l=800
xcfbleed1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcfbleed2 vdd vbp sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27

* SUPPLY FEEDFORWARD
* 0.2 pF of the filter goes to vss, so vbp follows vdd by about 93 % and the bleed's
* current rises with the supply. That makes up for the current that ro2 takes from dcs,
* and dcs follows vdd as closely as dcg does.
* 7.2 x 7.1 um stack for the former 10 um device (0.21 pF)
xcfbleed3 vbp vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.1
xcfbleed4 vss vbp sky130_fd_pr__cap_mim_m3_2 w=6.86 l=7.1

* FOLLOWER SINK DIODE
xnsink dsink dsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbsink filter, 600 k and 1.5 pF, the sink gates add about 2 pF
xrfsink dsink vbsink vss sky130_fd_pr__res_high_po w=0.35 l=600
xcfsink1 vbsink vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=27
xcfsink2 vss vbsink sky130_fd_pr__cap_mim_m3_2 w=13.33 l=27

* TIME-GAIN PAIR REPLICA
* One 5/0.6 um finger of the pair at the constant-gm current (4.4 uA at tt) on 8 x 15 k, so the pair's sources sit
* near 0.53 V (0.48 V at ss_cold). The tails then keep saturation while the sources follow the gates at step 7.
xngain dgain dgain sgain vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrgain1 sgain rgain1 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain2 rgain1 rgain2 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain3 rgain2 rgain3 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain4 rgain3 rgain4 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain5 rgain4 rgain5 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain6 rgain5 rgain6 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain7 rgain6 rgain7 vss sky130_fd_pr__res_high_po w=1.41 l=64
xrgain8 rgain7 vss vss sky130_fd_pr__res_high_po w=1.41 l=64

* vbg filter, 100 k and 1.7 pF
xrfgain dgain vbg vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfgain vss vbg vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TIME-GAIN TAIL DIODE
* one unit of the tails' 3/2 um fingers at the constant-gm current, so each tail of 20 units carries 88 uA at tt
xntail dtail dtail stail vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrtail stail vss vss sky130_fd_pr__res_high_po w=1.41 l=86.8

* vbt filter, 600 k and 1.5 pF
xrftail dtail vbt vss sky130_fd_pr__res_high_po w=0.35 l=600
xcftail1 vbt vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=27
xcftail2 vss vbt sky130_fd_pr__cap_mim_m3_2 w=13.33 l=27

.ends bias
