.subckt tgc_stage vdd vss dcg dcs op on vbg vbt t1 t2 t3 t4 t5 t6 t7

* INPUT COUPLING, 3 pF AND 500 k (100 kHz)
* The bottom plate (c1) goes on the driven drain to keep its parasitic off the gate.
xccg1 gate_g dcg sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xccg2 gate_g dcg sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrbg gate_g vbg vss sky130_fd_pr__res_high_po w=0.35 l=500
xccs1 gate_s dcs sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xccs2 gate_s dcs sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrbs gate_s vbg vss sky130_fd_pr__res_high_po w=0.35 l=500

* PAIR AND CASCODES
* The side driven from dcs drains into op, so outp keeps the phase of dcg as before the stage.
* Pair of 12 fingers of 5 um, L = 0.3 to keep its flicker noise small at step 0.
* The lvt cascodes keep the pair's Miller capacitance off the coupling (about 90 fF at a gate).
* Their gates sit on vdd, which leaves each cascode about 0.4 V of Vds and the pair 0.65 V.
xmg casc_g gate_g src_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmcg on vdd casc_g vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xms casc_s gate_s src_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmcs op vdd casc_s vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* TAILS
* 20 units of the 3/2 um tail diode in bias, about 88 uA each at tt, on 1 k like the diode's 20 k.
* The two tails are separate, so their noise is differential. The 1 k halves it.
xmtg src_g vbt tail_g vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
xrtg tail_g vss vss sky130_fd_pr__res_high_po w=1.41 l=3.12
xmts src_s vbt tail_s vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
xrts tail_s vss vss sky130_fd_pr__res_high_po w=1.41 l=3.12

* LOADS, 2 x 2.9 k
xrlg vdd on vss sky130_fd_pr__res_high_po w=1.41 l=11.4
xrls vdd op vss sky130_fd_pr__res_high_po w=1.41 l=11.4

* DEGENERATION STRING
* Two mirrored halves from each source to the centre, segment 7 next to the source.
* R_deg(0) is about 1.6 k: two centre parts of 680 ohm and fourteen switches of about 17 ohm.
* Lengths come from a tt simulation of the stage in the channel, not from the plain formula,
* because the switches, the body effect and the source capacitance all move the steps.
xr7g src_g deg6_g vss sky130_fd_pr__res_high_po w=1.41 l=20.34
xr6g deg6_g deg5_g vss sky130_fd_pr__res_high_po w=1.41 l=13.59
xr5g deg5_g deg4_g vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xr4g deg4_g deg3_g vss sky130_fd_pr__res_high_po w=1.41 l=5.88
xr3g deg3_g deg2_g vss sky130_fd_pr__res_high_po w=1.41 l=3.73
xr2g deg2_g deg1_g vss sky130_fd_pr__res_high_po w=1.41 l=2.25
xr1g deg1_g deg0_g vss sky130_fd_pr__res_high_po w=1.41 l=1.22
xr0g deg0_g centre vss sky130_fd_pr__res_high_po w=1.41 l=1.74
xr7s src_s deg6_s vss sky130_fd_pr__res_high_po w=1.41 l=20.34
xr6s deg6_s deg5_s vss sky130_fd_pr__res_high_po w=1.41 l=13.59
xr5s deg5_s deg4_s vss sky130_fd_pr__res_high_po w=1.41 l=9.01
xr4s deg4_s deg3_s vss sky130_fd_pr__res_high_po w=1.41 l=5.88
xr3s deg3_s deg2_s vss sky130_fd_pr__res_high_po w=1.41 l=3.73
xr2s deg2_s deg1_s vss sky130_fd_pr__res_high_po w=1.41 l=2.25
xr1s deg1_s deg0_s vss sky130_fd_pr__res_high_po w=1.41 l=1.22
xr0s deg0_s centre vss sky130_fd_pr__res_high_po w=1.41 l=1.74

* SEGMENT SWITCHES
* on while t_k is low, so step 0 has every segment shorted
* Wide switches keep their resistance, which tracks neither the poly nor temperature,
* to about 15 % of R_deg(0) and the step error at ss_hot under 0.3 dB.
xs7g src_g t7_b deg6_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs6g deg6_g t6_b deg5_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs5g deg5_g t5_b deg4_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs4g deg4_g t4_b deg3_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs3g deg3_g t3_b deg2_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs2g deg2_g t2_b deg1_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs1g deg1_g t1_b deg0_g vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs7s src_s t7_b deg6_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs6s deg6_s t6_b deg5_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs5s deg5_s t5_b deg4_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs4s deg4_s t4_b deg3_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs3s deg3_s t3_b deg2_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs2s deg2_s t2_b deg1_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xs1s deg1_s t1_b deg0_s vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* SWITCH DRIVERS
* Long, weak inverters give the switch gates edges of a few ns, to spread the charge of a step.
xdp1 t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp2 t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp3 t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp4 t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn4 t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp5 t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn5 t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp6 t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn6 t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp7 t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn7 t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE LOADS
cw_gate_g gate_g vss 10f
cw_casc_g casc_g vss 5f
cw_tail_g tail_g vss 5f
cw_src_g src_g vss 10f
cw_deg0_g deg0_g vss 3f
cw_deg1_g deg1_g vss 3f
cw_deg2_g deg2_g vss 3f
cw_deg3_g deg3_g vss 3f
cw_deg4_g deg4_g vss 3f
cw_deg5_g deg5_g vss 3f
cw_deg6_g deg6_g vss 3f
cw_gate_s gate_s vss 10f
cw_casc_s casc_s vss 5f
cw_tail_s tail_s vss 5f
cw_src_s src_s vss 10f
cw_deg0_s deg0_s vss 3f
cw_deg1_s deg1_s vss 3f
cw_deg2_s deg2_s vss 3f
cw_deg3_s deg3_s vss 3f
cw_deg4_s deg4_s vss 3f
cw_deg5_s deg5_s vss 3f
cw_deg6_s deg6_s vss 3f
cw_centre centre vss 3f
cw_t1_b t1_b vss 5f
cw_t2_b t2_b vss 5f
cw_t3_b t3_b vss 5f
cw_t4_b t4_b vss 5f
cw_t5_b t5_b vss 5f
cw_t6_b t6_b vss 5f
cw_t7_b t7_b vss 5f
.ends tgc_stage
