.subckt loads vdd dcg dcs vss

* R_CG, 7 units in series (9.1 k)
xrcg1 vdd ncg1 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg2 ncg1 ncg2 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg3 ncg2 ncg3 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg4 ncg3 ncg4 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg5 ncg4 ncg5 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg6 ncg5 ncg6 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcg7 ncg6 dcg vss sky130_fd_pr__res_high_po w=2.85 l=10.15

* R_CS, 2 units in series (2.6 k), so R_CG / R_CS = 3.5
xrcs1 vdd ncs1 vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrcs2 ncs1 dcs vss sky130_fd_pr__res_high_po w=2.85 l=10.15

* DUMMIES
xrdum1 vdd vdd vss sky130_fd_pr__res_high_po w=2.85 l=10.15
xrdum2 vdd vdd vss sky130_fd_pr__res_high_po w=2.85 l=10.15
.ends loads
