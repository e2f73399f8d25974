.subckt tgc_stage vdd vss dcg dcs op on vbg vbt t1 t2 t3 t4 t5 t6 t7

* INPUT COUPLING, 3 pF AND 500 k (100 kHz)
* One 27 by 27 um stacked unit a side (2.94 pF) replaces the two single 27 by 27 um devices (2.96 pF).
* Plate a (metal3 and metal5) faces the substrate, so it goes on the driven drain to keep its parasitic off the gate.
xccg1 gate_g dcg sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xccg2 dcg gate_g sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27
xrbg gate_g vbg vss sky130_fd_pr__res_high_po w=0.35 l=500
xccs1 gate_s dcs sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xccs2 dcs gate_s sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27
xrbs gate_s vbg vss sky130_fd_pr__res_high_po w=0.35 l=500

* PAIR AND CASCODES
* The side driven from dcs drains into op, so outp keeps the phase of dcg as before the stage.
* Pair of 24 fingers of 5/0.6 um. The area (four times the first cut's) cuts the pair's offset,
* which each step sees through a different degeneration, so a step moves the output DC by less than 1 mV.
* The lvt cascodes keep the pair's Miller capacitance off the coupling.
* Their gates sit on vdd, which leaves each cascode about 0.45 V of Vds and the pair 0.55 V at tt.
xmg casc_g gate_g src_g vss sky130_fd_pr__nfet_01v8 w=120 l=0.6 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmcg on vdd casc_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xms casc_s gate_s src_s vss sky130_fd_pr__nfet_01v8 w=120 l=0.6 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmcs op vdd casc_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* TAILS
* 20 units of the 3/2 um tail diode in bias, about 88 uA each at tt, on 1 k like the diode's 20 k.
* The two tails are separate, so their noise is differential. The 1 k halves it.
xmtg src_g vbt tail_g vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
* Each 1 k is four 3.9 k units in parallel, because a short segment's end resistance is poorly
* matched (3.3 % of 255 ohm in the kit's model) and the tails' mismatch moves the output DC at every step.
xrtg1 tail_g vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrtg2 tail_g vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrtg3 tail_g vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrtg4 tail_g vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xmts src_s vbt tail_s vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
xrts1 tail_s vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrts2 tail_s vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrts3 tail_s vss vss sky130_fd_pr__res_high_po_1p41 l=15.875
xrts4 tail_s vss vss sky130_fd_pr__res_high_po_1p41 l=15.875

* LOADS, 2 x 2.9 k
xrlg vdd on vss sky130_fd_pr__res_high_po_1p41 l=11.21
xrls vdd op vss sky130_fd_pr__res_high_po_1p41 l=11.21

* DEGENERATION STRING
* Two mirrored halves from each source to the centre, segment 7 next to the source.
* R_deg(0) is about 1.6 k: two centre parts of 400 ohm and fourteen switches.
* Lengths come from simulations of the stage in the channel, not from the plain formula, because
* the switches, the body effect and the source capacitance all move the steps. They are set so that
* the errors at tt lie near -0.05 dB, between ss_hot (switches slow, up to +0.36 dB) and ff_cold (-0.17 dB).
* The segments use the kit's 1.41 um model, which Magic extracts from the drawn resistor. Its end
* resistance rises as a segment shortens, so the three shortest parts are two units in parallel.
* Segments 1 to 7 were then fitted once more on the stage's extraction at tt, whose devices and wiring
* capacitance made the high steps up to 0.29 dB short.
xr7g src_g deg6_g vss sky130_fd_pr__res_high_po_1p41 l=20.93
xr6g deg6_g deg5_g vss sky130_fd_pr__res_high_po_1p41 l=14.375
xr5g deg5_g deg4_g vss sky130_fd_pr__res_high_po_1p41 l=9.575
xr4g deg4_g deg3_g vss sky130_fd_pr__res_high_po_1p41 l=6.215
xr3g deg3_g deg2_g vss sky130_fd_pr__res_high_po_1p41 l=3.925
xr2ga deg2_g deg1_g vss sky130_fd_pr__res_high_po_1p41 l=5.925
xr2gb deg2_g deg1_g vss sky130_fd_pr__res_high_po_1p41 l=5.925
xr1ga deg1_g deg0_g vss sky130_fd_pr__res_high_po_1p41 l=3.805
xr1gb deg1_g deg0_g vss sky130_fd_pr__res_high_po_1p41 l=3.805
xr0ga deg0_g centre vss sky130_fd_pr__res_high_po_1p41 l=4.575
xr0gb deg0_g centre vss sky130_fd_pr__res_high_po_1p41 l=4.575
xr7s src_s deg6_s vss sky130_fd_pr__res_high_po_1p41 l=20.93
xr6s deg6_s deg5_s vss sky130_fd_pr__res_high_po_1p41 l=14.375
xr5s deg5_s deg4_s vss sky130_fd_pr__res_high_po_1p41 l=9.575
xr4s deg4_s deg3_s vss sky130_fd_pr__res_high_po_1p41 l=6.215
xr3s deg3_s deg2_s vss sky130_fd_pr__res_high_po_1p41 l=3.925
xr2sa deg2_s deg1_s vss sky130_fd_pr__res_high_po_1p41 l=5.925
xr2sb deg2_s deg1_s vss sky130_fd_pr__res_high_po_1p41 l=5.925
xr1sa deg1_s deg0_s vss sky130_fd_pr__res_high_po_1p41 l=3.805
xr1sb deg1_s deg0_s vss sky130_fd_pr__res_high_po_1p41 l=3.805
xr0sa deg0_s centre vss sky130_fd_pr__res_high_po_1p41 l=4.575
xr0sb deg0_s centre vss sky130_fd_pr__res_high_po_1p41 l=4.575

* SEGMENT SWITCHES
* on while t_k is low, so step 0 has every segment shorted
* lvt for a low resistance at the raised sources, because it tracks neither the poly nor temperature
* Each switch has a half-size dummy at each end, on while the switch is off, to take back the
* channel and overlap charge that the switch gives or takes when it changes state.
xs7g src_g t7_b deg6_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya7g src_g t7_d src_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb7g deg6_g t7_d deg6_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs6g deg6_g t6_b deg5_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya6g deg6_g t6_d deg6_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb6g deg5_g t6_d deg5_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs5g deg5_g t5_b deg4_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya5g deg5_g t5_d deg5_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb5g deg4_g t5_d deg4_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs4g deg4_g t4_b deg3_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya4g deg4_g t4_d deg4_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb4g deg3_g t4_d deg3_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs3g deg3_g t3_b deg2_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya3g deg3_g t3_d deg3_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb3g deg2_g t3_d deg2_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs2g deg2_g t2_b deg1_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya2g deg2_g t2_d deg2_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb2g deg1_g t2_d deg1_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs1g deg1_g t1_b deg0_g vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya1g deg1_g t1_d deg1_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb1g deg0_g t1_d deg0_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs7s src_s t7_b deg6_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya7s src_s t7_d src_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb7s deg6_s t7_d deg6_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs6s deg6_s t6_b deg5_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya6s deg6_s t6_d deg6_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb6s deg5_s t6_d deg5_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs5s deg5_s t5_b deg4_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya5s deg5_s t5_d deg5_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb5s deg4_s t5_d deg4_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs4s deg4_s t4_b deg3_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya4s deg4_s t4_d deg4_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb4s deg3_s t4_d deg3_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs3s deg3_s t3_b deg2_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya3s deg3_s t3_d deg3_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb3s deg2_s t3_d deg2_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs2s deg2_s t2_b deg1_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya2s deg2_s t2_d deg2_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb2s deg1_s t2_d deg1_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xs1s deg1_s t1_b deg0_s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xya1s deg1_s t1_d deg1_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xyb1s deg0_s t1_d deg0_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* SWITCH DRIVERS
* t_a and t_c regenerate the pin's edge. The switch driver (from t_c) and the dummy driver (from t_a)
* then switch together: the dummy driver's weak nfet lets the dummies let go of their charge as the
* switch takes its own, and its pfet, fed one stage earlier, turns them on as the switch lets go.
* Edges of about 1 ns keep the change of gain within a nanosecond of the pin's edge.
xin1 t1_a t1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip1 t1_a t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1 t1_c t1_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1 t1_c t1_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 t1_b t1_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1 t1_b t1_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen1 t1_d t1_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep1 t1_d t1_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin2 t2_a t2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip2 t2_a t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 t2_c t2_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2 t2_c t2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 t2_b t2_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 t2_b t2_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen2 t2_d t2_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep2 t2_d t2_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin3 t3_a t3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip3 t3_a t3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn3 t3_c t3_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3 t3_c t3_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 t3_b t3_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp3 t3_b t3_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen3 t3_d t3_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep3 t3_d t3_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin4 t4_a t4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip4 t4_a t4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn4 t4_c t4_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4 t4_c t4_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn4 t4_b t4_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp4 t4_b t4_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen4 t4_d t4_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep4 t4_d t4_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin5 t5_a t5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip5 t5_a t5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn5 t5_c t5_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5 t5_c t5_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn5 t5_b t5_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp5 t5_b t5_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen5 t5_d t5_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep5 t5_d t5_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin6 t6_a t6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip6 t6_a t6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn6 t6_c t6_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp6 t6_c t6_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn6 t6_b t6_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp6 t6_b t6_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen6 t6_d t6_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep6 t6_d t6_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xin7 t7_a t7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xip7 t7_a t7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn7 t7_c t7_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp7 t7_c t7_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn7 t7_b t7_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp7 t7_b t7_c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen7 t7_d t7_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xep7 t7_d t7_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tgc_stage
