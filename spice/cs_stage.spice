.subckt cs_stage vdd in dcs vbcs vbp vss

* COMMON-SOURCE CANCELLING DEVICE
* 40 fingers of 13.5 um, ten times the replica
* L = 0.5 keeps its flicker noise at 7 MHz below its channel noise
xm2 dcs gcs vss vss sky130_fd_pr__nfet_01v8 w=540 l=0.5 nf=40 ad=78.3 as=82.2 pd=555.8 ps=583.5

* REPLICA DIODE
* four of M2's own fingers, drawn at the centre of its array, take the DAC current
xmrep vbcs vbcs vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=4 ad=7.83 as=11.75 pd=55.2 ps=82.7

* input coupling, 11 stacked units of 3.65 pF, so the divider against M2's gate stays near 0.9
* the joined metal3 and metal5 plate faces the substrate and goes on in, which the source drives
xcc2_lower gcs in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xcc2_upper in gcs sky130_fd_pr__cap_mim_m3_2 w=29.66 l=30 m=11

* gate bias from the DAC replica, about 150 k
xrb2 vbcs gcs vss sky130_fd_pr__res_high_po w=0.35 l=160

* BLEED
* 42 to 48 % of M2 current over the codes, biased from a finger of M2 in bias
xmb dcs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=1 nf=4 ad=9.9 as=14.8 pd=70.3 ps=105.5

.ends cs_stage
