.subckt follower vdd vss gin out vbsink

* SOURCE FOLLOWER
* 10 fingers of 4 um at 150 uA, DC-coupled from the time-gain stage's load
xmf vdd gin out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* SINK
* 30 copies of the 4 um bias sink diode, 150 uA
xms out vbsink vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28

.ends follower
