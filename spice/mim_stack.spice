* Stacked MIM unit: metal3 and metal5 (a) against metal4 (b). The top plate comes first.
.subckt mim_stack a b
xlower b a sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xupper a b sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27
.ends mim_stack
