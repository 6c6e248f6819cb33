.subckt ring_stage in_p in_n out_p out_n band0 band1 band2 vring vss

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
xs0_p out_p band0 c0_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit switch, its rc is a few ps on one unit
xs1_p out_p band1 c1_p vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2x the unit switch
xs2_p out_p band2 c2_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x the unit switch
xc0_p c0_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ bank unit of about 7.6 ff, sets the band step
xc1a_p c1_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc1b_p c1_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2a_p c2_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2b_p c2_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2c_p c2_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2d_p c2_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio

* band bank on out_n
xs0_n out_n band0 c0_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1x the unit switch
xs1_n out_n band1 c1_n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2x the unit switch
xs2_n out_n band2 c2_n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x the unit switch
xc0_n c0_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit
xc1a_n c1_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc1b_n c1_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2a_n c2_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2b_n c2_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2c_n c2_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio
xc2d_n c2_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ one unit, repeated for ratio

.ends ring_stage
