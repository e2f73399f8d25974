.subckt cg_stage in dcg vbcg vbsrc vss

* COMMON-GATE INPUT DEVICE
* 24 fingers of 10 um at 88 uA, deep enough in weak inversion for gm + gmb near 2.2 mS
* L = 0.5 keeps gm*ro above 100
xm1 dcg vbcg in vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.6

* INPUT CURRENT SOURCE
* 16 fingers of 10 um, near weak inversion, so Vdsat stays well under its 0.15 V
xm3 in vbsrc sdeg vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* degeneration, 4 x 13.7 k in parallel (0.3 V at 88 uA)
xrdeg1 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=58
xrdeg2 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=58
xrdeg3 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=58
xrdeg4 sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=58

.ends cg_stage
