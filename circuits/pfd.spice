.subckt pfd ref div up up_b down down_b phase_ok vdd vss

* phase flops
xflop_up ref vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xflop_down div vdd reset_b vss vss vdd vdd q_down sky130_fd_sc_hd__dfrtp_1

* reset path
* The gate of xreset_trim sets the reset pulse width. Kit gate delay moves by
* 1.9x from fast to slow, and so does an rc of the kit passives, which leaves
* only a few percent inside 200 to 400 ps at either end.
xboth q_up q_down vss vss vdd vdd reset_b sky130_fd_sc_hd__nand2_1
* about 0.4 ff of gate, trims the pulse to 208 ps fast and 381 ps slow
xreset_trim vss reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
xref_buf ref vss vss vdd vdd ref_drive sky130_fd_sc_hd__buf_4
* 13 um strip and 76 ff for the 1 ns sample delay
xref_r ref_drive ref_rc vss sky130_fd_pr__res_high_po_0p35 l=13
xref_c ref_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xref_late ref_rc vss vss vdd vdd ref_late sky130_fd_sc_hd__buf_1
xsample_ref ref_late idle vss vss vdd vdd ok_ref sky130_fd_sc_hd__dfxtp_1

* sized as the ref path
xdiv_buf div vss vss vdd vdd div_drive sky130_fd_sc_hd__buf_4
xdiv_r div_drive div_rc vss sky130_fd_pr__res_high_po_0p35 l=13
xdiv_c div_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdiv_late div_rc vss vss vdd vdd div_late sky130_fd_sc_hd__buf_1
xsample_div div_late idle vss vss vdd vdd ok_div sky130_fd_sc_hd__dfxtp_1

xok ok_ref ok_div vss vss vdd vdd phase_ok sky130_fd_sc_hd__and2_1

.ends pfd
