.subckt ring_stage in_p in_n out_p out_n band0 band1 band2 band0_b band1_b band2_b vring vss

* drivers
xdn_p out_n in_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum length, the slow corner needs the speed
xdp_p out_n in_p vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos for balanced edges
xdn_n out_p in_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xdn_p
xdp_n out_p in_n vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xdp_p

* keepers
xkn_p out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the driver, stronger keepers cost the slow-corner range
xkp_p out_n out_p vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the driver
xkn_n out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xkn_p
xkp_n out_p out_n vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xkp_p

* band bank on out_p
* The switches sit between the bottom plates and vss, so their gate drive does not depend on
* the ring swing. While a bit is off, a minimum nmos shorts the bottom plate to its own node,
* so the plate holds no charge that would settle after a band change. A short to vss would
* put the whole plate on the node instead of the switch's drain junction.
* There is no fixed plate, because band 0 must reach 800 mhz in slow and cold.
xc0_p out_p c0_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest legal plate, 9.2 ff at tt
xc1a_p out_p c1_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc1b_p out_p c1_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2a_p out_p c2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2b_p out_p c2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2c_p out_p c2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2d_p out_p c2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xs0_p c0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 9 ps with one unit at slow and hot, narrow for the off junction
xs1_p c1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x the unit switch, two fingers on one drain
xs2_p c2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 4x the unit switch, two fingers on one drain
xt0_p c0_p band0_b out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short
xt1_p c1_p band1_b out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short
xt2_p c2_p band2_b out_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short

* band bank on out_n, as on out_p
xc0_n out_n c0_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
xc1a_n out_n c1_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc1b_n out_n c1_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2a_n out_n c2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2b_n out_n c2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2c_n out_n c2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xc2d_n out_n c2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, repeated for ratio
xs0_n c0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 9 ps with one unit at slow and hot, narrow for the off junction
xs1_n c1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x the unit switch, two fingers on one drain
xs2_n c2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 4x the unit switch, two fingers on one drain
xt0_n c0_n band0_b out_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short
xt1_n c1_n band1_b out_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short
xt2_n c2_n band2_b out_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum plate short

.ends ring_stage
