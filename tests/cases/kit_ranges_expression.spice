.subckt expression top bottom
xplate top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends expression
