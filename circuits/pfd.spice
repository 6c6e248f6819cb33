.subckt pfd ref div up up_b down down_b phase_ok vdd vss

* phase flops
xflop_up ref vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xflop_down div vdd reset_b vss vss vdd vdd q_down sky130_fd_sc_hd__dfrtp_1

* reset path
* The gate of xreset_trim sets the reset pulse width. Kit gate delay moves by
* 1.9x from fast to slow, and so does an rc of the kit passives, which leaves
* only a few percent inside 200 to 400 ps at either end.
xboth q_up q_down vss vss vdd vdd reset_b sky130_fd_sc_hd__nand2_1
* about 0.4 ff of gate, trims the pulse to 205 ps fast and 388 ps slow
xreset_trim vss reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
* _2 drives the pump switch gates
xup q_up vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xup_b q_up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2
xdown q_down vss vss vdd vdd down sky130_fd_sc_hd__buf_2
xdown_b q_down vss vss vdd vdd down_b sky130_fd_sc_hd__inv_2

* phase check
xidle q_up q_down vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1

* _4 so that its output resistance stays small against the strip, which
* otherwise doubled the delay at slow and cold
xref_buf ref vss vss vdd vdd ref_drive sky130_fd_sc_hd__buf_4
* 13 um strip and 72 ff for the 1 ns sample delay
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
