.subckt pfd ref div up up_b down down_b phase_ok vdd vss

* input buffers
* Both pins pass through the same buffer with the same loads, so both flop clocks see
* equal edges whatever drives the pins.
xref_in ref vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_2
xdiv_in div vss vss vdd vdd div_in sky130_fd_sc_hd__buf_2
cw_ref_in ref_in vss 2f $ wire estimate
cw_div_in div_in vss 2f $ wire estimate

* phase flops
* Own flops in the topology of sky130_fd_sc_hd__dfrtp_1 with d tied high,
* so that the reset can wait for their slave nodes. The pmos are standard
* vt, not hvt as in the kit cell, to keep clock to q within phase_ok's
* 1 ns sample at ss and 125 C.

* up flop
xmn_up_clock_b up_clock_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as dfrtp_1
xmp_up_clock_b up_clock_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as dfrtp_1
xmn_up_clock up_clock up_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ about 1.5x dfrtp_1, opens the slave early
xmp_up_clock up_clock up_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5x dfrtp_1
xmn_up_master_pass vss up_clock_b up_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_up_master_pass vss up_clock up_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_up_master up_master up_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as dfrtp_1
xmp_up_master up_master up_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as dfrtp_1, drives the slave
xmp_up_master_keep up_master_b up_clock_b up_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmp_up_master_reset up_master_keep_p reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the release waits for it
xmp_up_master_hold up_master_keep_p up_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_master_keep up_master_b up_clock up_master_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_master_hold up_master_keep_n1 up_master up_master_keep_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_master_reset up_master_keep_n2 reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_slave_pass up_master up_clock up_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the low of a reset
xmp_up_slave_pass up_master up_clock_b up_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ 1.5x minimum, passes the set edge
xmp_up_slave_b up_slave_b up_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_up_slave_reset up_slave_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears q, sets the pulse width with xreset_trim
xmn_up_slave_b up_slave_b up_slave up_slave_stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ two in series, sets clock to q
xmn_up_slave_reset up_slave_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ equal to xmn_up_slave_b
xmp_up_slave_keep up_slave_keep_p up_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmp_up_slave_hold up_slave up_clock up_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_slave_keep up_slave_keep_n up_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_slave_hold up_slave up_clock_b up_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_up_q q_up up_slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast clear into the output stages
xmp_up_q q_up up_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the output stages, the reset gate and xidle

* down flop
xmn_down_clock_b down_clock_b div_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as dfrtp_1
xmp_down_clock_b down_clock_b div_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as dfrtp_1
xmn_down_clock down_clock down_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ about 1.5x dfrtp_1, opens the slave early
xmp_down_clock down_clock down_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5x dfrtp_1
xmn_down_master_pass vss down_clock_b down_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_down_master_pass vss down_clock down_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_down_master down_master down_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as dfrtp_1
xmp_down_master down_master down_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as dfrtp_1, drives the slave
xmp_down_master_keep down_master_b down_clock_b down_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmp_down_master_reset down_master_keep_p reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the release waits for it
xmp_down_master_hold down_master_keep_p down_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_master_keep down_master_b down_clock down_master_keep_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_master_hold down_master_keep_n1 down_master down_master_keep_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_master_reset down_master_keep_n2 reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_slave_pass down_master down_clock down_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the low of a reset
xmp_down_slave_pass down_master down_clock_b down_slave vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ 1.5x minimum, passes the set edge
xmp_down_slave_b down_slave_b down_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_down_slave_reset down_slave_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears q, sets the pulse width with xreset_trim
xmn_down_slave_b down_slave_b down_slave down_slave_stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ two in series, sets clock to q
xmn_down_slave_reset down_slave_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ equal to xmn_down_slave_b
xmp_down_slave_keep down_slave_keep_p down_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmp_down_slave_hold down_slave down_clock down_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_slave_keep down_slave_keep_n down_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_slave_hold down_slave down_clock_b down_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
xmn_down_q q_down down_slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast clear into the output stages
xmp_down_q q_down down_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the output stages, the reset gate and xidle

* reset path
* reset_b falls when both q are high and rises only when both slave nodes
* have cleared. Released on q alone, the flops' latches stayed set at ss,
* 1.71 V and -40 C, and q set again while the clock was still high.
xmn_set_up reset_b q_up set_stack vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x nand2_1, the set edge is part of the pulse width
xmn_set_down set_stack q_down vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xmn_set_up
xmn_hold reset_b reset hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds reset_b
xmn_hold_up hold_stack up_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the slave
xmn_hold_down hold_stack down_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the slave
xmp_release_up release_q q_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as nand2_1
xmp_release_down release_q q_down vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as nand2_1
xmp_release reset_b reset release_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds reset_b
xmp_release_slave_up release_slave up_slave release_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the slave
xmp_release_slave_down reset_b down_slave release_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the slave
xreset reset_b vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
* gate load on reset_b, trims the pulse to 211 ps fast and 359 ps slow
xreset_trim vss reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_reset_b reset_b vss 3f $ wire estimate, both flops
cw_q_up q_up vss 2f $ wire estimate
cw_q_down q_down vss 2f $ wire estimate

* outputs
* Each flop output is split into a true and a complement path one stage
* apart. Two cross-coupled pairs hold the early path until the late one
* switches, so up and up_b (down and down_b) cross within a few ps at every
* corner, which the pump needs for equal up and down widths.
xup_stage1 q_up vss vss vdd vdd up_stage1 sky130_fd_sc_hd__inv_1
xup_stage2 up_stage1 vss vss vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_stage3 up_stage2 vss vss vdd vdd up_stage3 sky130_fd_sc_hd__inv_2
xup up_stage3 vss vss vdd vdd up sky130_fd_sc_hd__inv_4
xup_b_stage1 q_up vss vss vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_stage2 up_b_stage1 vss vss vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_2
xup_b up_b_stage2 vss vss vdd vdd up_b sky130_fd_sc_hd__inv_4
xup_hold1 up_stage2 vss vss vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_hold1 up_b_stage1 vss vss vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_hold2 up_stage3 vss vss vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_1
xup_b_hold2 up_b_stage2 vss vss vdd vdd up_stage3 sky130_fd_sc_hd__inv_1
* gate load on the complement path, trimmed in the pump testbench so that
* the up and down widths agree
xup_b_trim vss up_b_stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdown_stage1 q_down vss vss vdd vdd down_stage1 sky130_fd_sc_hd__inv_1
xdown_stage2 down_stage1 vss vss vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_stage3 down_stage2 vss vss vdd vdd down_stage3 sky130_fd_sc_hd__inv_2
xdown down_stage3 vss vss vdd vdd down sky130_fd_sc_hd__inv_4
xdown_b_stage1 q_down vss vss vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_stage2 down_b_stage1 vss vss vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_2
xdown_b down_b_stage2 vss vss vdd vdd down_b sky130_fd_sc_hd__inv_4
xdown_hold1 down_stage2 vss vss vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_hold1 down_b_stage1 vss vss vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_hold2 down_stage3 vss vss vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_1
xdown_b_hold2 down_b_stage2 vss vss vdd vdd down_stage3 sky130_fd_sc_hd__inv_1
xdown_b_trim vss down_b_stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase check
xidle q_up q_down vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1

* _4 so that its output resistance stays small against the strip, which
* otherwise doubled the delay at slow and cold
xref_buf ref_in vss vss vdd vdd ref_drive sky130_fd_sc_hd__buf_4
* 13 um strip and 76 ff for the 1 ns sample delay
xref_r ref_drive ref_rc vss sky130_fd_pr__res_high_po_0p35 l=13
xref_c ref_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xref_late ref_rc vss vss vdd vdd ref_late sky130_fd_sc_hd__buf_1
xsample_ref ref_late idle vss vss vdd vdd ok_ref sky130_fd_sc_hd__dfxtp_1

* sized as the ref path
xdiv_buf div_in vss vss vdd vdd div_drive sky130_fd_sc_hd__buf_4
xdiv_r div_drive div_rc vss sky130_fd_pr__res_high_po_0p35 l=13
xdiv_c div_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdiv_late div_rc vss vss vdd vdd div_late sky130_fd_sc_hd__buf_1
xsample_div div_late idle vss vss vdd vdd ok_div sky130_fd_sc_hd__dfxtp_1

xok ok_ref ok_div vss vss vdd vdd phase_ok sky130_fd_sc_hd__and2_1

.ends pfd
