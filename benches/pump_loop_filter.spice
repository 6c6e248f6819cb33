* charge pump on the loop filter, shared by the pump and pump history decks
* The pfd flop outputs are sources in series, one for each pattern, driving copies of
* the pfd's output stages. The pump, its replica amplifier and the bias are as in the
* pll, and the pump drives the loop filter, the disabled trim ladder and a copy of the
* ring's tuning branch through vmeter, whose current is the pump's charge.

.param share=0.325 bit0=0 bit1=1 on=1 main=1
.param train_up=0 train_down=0 train_width=5e-9 test_up=0 test_down=0 test_width=1e-9
.param aligned=0 alone_up=0 alone_down=0

vsupply vdd 0 {vdd}
vpump_supply pump_vdd 0 {vdd}

vcode0 code0_source 0 {bit0*vdd}
vcode1 code1_source 0 {bit1*vdd}
venable enable_source 0 {on*vdd}
xcode0_drive code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_drive code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xenable_drive enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* pfd flop outputs
* The sources stand for the pfd flops and sit in series, so that each run
* switches on its own pattern. A phase error of w gives the leading path w plus
* the 0.3 ns reset and the other path the reset alone, as in the pfd.
* Main pattern: short pulses of 0.3 ns at 30, 50 and 90 ns (both, up, down),
* long pulses of 4.3 ns at 130, 155 and 200 ns (both, up, down).
vq_up_main q_up_source q_up2 pwl(0 0 30n 0 30.05n {main*vdd} 30.3n {main*vdd} 30.35n 0
+ 50n 0 50.05n {main*vdd} 50.3n {main*vdd} 50.35n 0 130n 0 130.05n {main*vdd} 134.3n {main*vdd} 134.35n 0
+ 155n 0 155.05n {main*vdd} 159.3n {main*vdd} 159.35n 0)
vq_down_main q_down_source q_down2 pwl(0 0 30n 0 30.05n {main*vdd} 30.3n {main*vdd} 30.35n 0
+ 90n 0 90.05n {main*vdd} 90.3n {main*vdd} 90.35n 0 130n 0 130.05n {main*vdd} 134.3n {main*vdd} 134.35n 0
+ 200n 0 200.05n {main*vdd} 204.3n {main*vdd} 204.35n 0)

* trains of ten pulses at 50 MHz from 10 ns, and the pulse under test at 210 ns
vq_up_train q_up2 q_up3 pulse(0 {train_up*vdd} 10n 50p 50p {train_width+0.25e-9} 20n 10)
vq_up_train_reset q_up3 q_up4 pulse(0 {train_down*vdd} {10e-9+train_width} 50p 50p 0.25n 20n 10)
vq_up_test q_up4 q_up5 pulse(0 {test_up*vdd} 210n 50p 50p {test_width+0.25e-9} 1u 1)
vq_up_test_reset q_up5 q_up6 pulse(0 {test_down*vdd} {210e-9+test_width} 50p 50p 0.25n 1u 1)
vq_down_train q_down2 q_down3 pulse(0 {train_down*vdd} 10n 50p 50p {train_width+0.25e-9} 20n 10)
vq_down_train_reset q_down3 q_down4 pulse(0 {train_up*vdd} {10e-9+train_width} 50p 50p 0.25n 20n 10)
vq_down_test q_down4 q_down5 pulse(0 {test_down*vdd} 210n 50p 50p {test_width+0.25e-9} 1u 1)
vq_down_test_reset q_down5 q_down6 pulse(0 {test_up*vdd} {210e-9+test_width} 50p 50p 0.25n 1u 1)

* aligned edges for three cycles from 210 ns
vq_up_aligned q_up6 q_up7 pulse(0 {aligned*vdd} 210n 50p 50p 0.25n 20n 3)
vq_down_aligned q_down6 q_down7 pulse(0 {aligned*vdd} 210n 50p 50p 0.25n 20n 3)

* the pulses under test from rest: 0.1, 1 and 10 ns at 30, 80 and 130 ns
vq_up_alone q_up7 q_up8 pwl(0 0 30n 0 30.05n {alone_up*vdd} 30.4n {alone_up*vdd} 30.45n 0
+ 80n 0 80.05n {alone_up*vdd} 81.3n {alone_up*vdd} 81.35n 0 130n 0 130.05n {alone_up*vdd} 140.3n {alone_up*vdd} 140.35n 0)
vq_up_alone_reset q_up8 0 pwl(0 0 30.1n 0 30.15n {alone_down*vdd} 30.4n {alone_down*vdd} 30.45n 0
+ 81n 0 81.05n {alone_down*vdd} 81.3n {alone_down*vdd} 81.35n 0 140n 0 140.05n {alone_down*vdd} 140.3n {alone_down*vdd} 140.35n 0)
vq_down_alone q_down7 q_down8 pwl(0 0 30n 0 30.05n {alone_down*vdd} 30.4n {alone_down*vdd} 30.45n 0
+ 80n 0 80.05n {alone_down*vdd} 81.3n {alone_down*vdd} 81.35n 0 130n 0 130.05n {alone_down*vdd} 140.3n {alone_down*vdd} 140.35n 0)
vq_down_alone_reset q_down8 0 pwl(0 0 30.1n 0 30.15n {alone_up*vdd} 30.4n {alone_up*vdd} 30.45n 0
+ 81n 0 81.05n {alone_up*vdd} 81.3n {alone_up*vdd} 81.35n 0 140n 0 140.05n {alone_up*vdd} 140.3n {alone_up*vdd} 140.35n 0)

* pfd output drive
* buf_1 stands for the flop output, and each path below copies the output
* stages of circuits/pfd.spice, which must be kept equal to them.
xq_up q_up_source 0 0 vdd vdd q_up sky130_fd_sc_hd__buf_1
xq_down q_down_source 0 0 vdd vdd q_down sky130_fd_sc_hd__buf_1

xup_stage1 q_up 0 0 vdd vdd up_stage1 sky130_fd_sc_hd__inv_1
xup_stage2 up_stage1 0 0 vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_stage3 up_stage2 0 0 vdd vdd up_stage3 sky130_fd_sc_hd__inv_2
xup up_stage3 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xup_b_stage1 q_up 0 0 vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_stage2 up_b_stage1 0 0 vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_2
xup_b up_b_stage2 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_4
xup_hold1 up_stage2 0 0 vdd vdd up_b_stage1 sky130_fd_sc_hd__inv_1
xup_b_hold1 up_b_stage1 0 0 vdd vdd up_stage2 sky130_fd_sc_hd__inv_1
xup_hold2 up_stage3 0 0 vdd vdd up_b_stage2 sky130_fd_sc_hd__inv_1
xup_b_hold2 up_b_stage2 0 0 vdd vdd up_stage3 sky130_fd_sc_hd__inv_1
xup_b_trim 0 up_b_stage2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdown_stage1 q_down 0 0 vdd vdd down_stage1 sky130_fd_sc_hd__inv_1
xdown_stage2 down_stage1 0 0 vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_stage3 down_stage2 0 0 vdd vdd down_stage3 sky130_fd_sc_hd__inv_2
xdown down_stage3 0 0 vdd vdd down sky130_fd_sc_hd__inv_4
xdown_b_stage1 q_down 0 0 vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_stage2 down_b_stage1 0 0 vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_2
xdown_b down_b_stage2 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_4
xdown_hold1 down_stage2 0 0 vdd vdd down_b_stage1 sky130_fd_sc_hd__inv_1
xdown_b_hold1 down_b_stage1 0 0 vdd vdd down_stage2 sky130_fd_sc_hd__inv_1
xdown_hold2 down_stage3 0 0 vdd vdd down_b_stage2 sky130_fd_sc_hd__inv_1
xdown_b_hold2 down_b_stage2 0 0 vdd vdd down_stage3 sky130_fd_sc_hd__inv_1
xdown_b_trim 0 down_b_stage2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump, replica amplifier and bias as in the pll
* vctrl reaches the filter through vmeter, whose current is the pump's charge.
xdut up up_b down down_b enable code0 code1 iref pump_vctrl replica ngate pump_vdd 0 charge_pump
vmeter pump_vctrl vctrl 0
xamp replica cap_top ngate ibias_amp pump_vdd 0 replica_amp
xbias vdd ibias_ring ibias_amp iref vdd 0 bias

* filter and disabled ladder
xfilter vctrl cap_top vdd 0 loop_filter
xladder_enable_drive 0 0 0 vdd vdd ladder_enable sky130_fd_sc_hd__buf_2
xforce_drive 0 0 0 vdd vdd force sky130_fd_sc_hd__buf_2
xladder ladder_enable force force force cap_top vdd 0 trim_ladder

* ring's tuning branch on vctrl
* A copy of the tuning branch of circuits/ring.spice up to tune_sum, which must be kept
* equal to it. Its gate is the ring's only load on vctrl, and the ring stages would
* cost a third of the bench's time.
xtune_reference_r1 vdd tune_reference_upper 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r2 tune_reference_upper tune_reference 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r3 tune_reference tune_reference_lower 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_reference_r4 tune_reference_lower 0 0 sky130_fd_pr__res_high_po_0p35 l=50
xtune_deg vdd tune_source 0 sky130_fd_pr__res_high_po_1p41 l=4
xtune tune_drain vctrl tune_source tune_source sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtune_replica_deg vdd tune_replica_source 0 sky130_fd_pr__res_high_po_1p41 l=4
xtune_replica tune_replica_drain tune_reference tune_replica_source tune_replica_source sky130_fd_pr__pfet_01v8_lvt w=34 l=4 ad=9.86 as=9.86 pd=68.58 ps=68.58
cw_tune_well tune_source 0 30f
cw_tune_replica_well tune_replica_source 0 25f
xtune_replica_diode tune_replica_drain tune_replica_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_replica_mirror tune_drain tune_replica_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_diode tune_drain tune_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_mirror tune_sum tune_drain 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xtune_load tune_sum tune_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=184 l=1.5 ad=53.36 as=53.36 pd=368.58 ps=368.58

* ring source diode on the bias output
xring_diode ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates as in the pll
cw_vctrl vctrl 0 20f
cw_cap_top cap_top 0 10f
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f
cw_replica replica 0 3f
cw_ngate ngate 0 5f
cw_iref iref 0 10f
cw_ibias_ring ibias_ring 0 20f
cw_ibias_amp ibias_amp 0 10f

.ic v(vctrl)={share*vdd} v(cap_top)={share*vdd}
