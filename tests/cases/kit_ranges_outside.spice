.subckt outside top bottom vdd vss
xsmall top bottom sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xlarge top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5
+ l=20
xlegal top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=30
xwide top bottom vss sky130_fd_pr__res_high_po w=1 l=1
xdrawn top bottom vss sky130_fd_pr__res_high_po_0p69 l=52
xodd top bottom vss sky130_fd_pr__res_high_po_1p00 l=5
.ends outside
