.subckt follower vdd vss gin out vbf vbsink

* AC COUPLING, 3 pF AND 500 k (100 kHz)
* The bottom plate (c1) goes on gin, the driven side, to keep its parasitic off the gate.
xcc1 gate gin sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 gate gin sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrf gate vbf vss sky130_fd_pr__res_high_po w=0.35 l=500

* SOURCE FOLLOWER
* 10 fingers of 4 um at 250 uA, gm near 4.9 mS
xmf vdd gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* SINK
* 50 copies of the 4 um bias sink diode, 250 uA
xms out vbsink vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* WIRE LOADS
cw_gate gate vss 10f
.ends follower
