.subckt ring vctrl band0 band1 band2 hold ibias node0 node1 node2 node3 node4 node5 node6 node7 vdd vss

* replica gate at 0.5 vdd
xreference_r1 vdd reference_upper vss sky130_fd_pr__res_high_po_0p35 l=50
xreference_r2 reference_upper reference vss sky130_fd_pr__res_high_po_0p35 l=50
xreference_r3 reference reference_lower vss sky130_fd_pr__res_high_po_0p35 l=50
xreference_r4 reference_lower vss vss sky130_fd_pr__res_high_po_0p35 l=50
* Equal plates to vdd and vss keep the reference at half the supply during a ramp, so it
* needs no settling.
xreference_cap_vdd1 reference vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ four plates, 3.2 pf, pole near 1 mhz against the divider noise
xreference_cap_vdd2 reference vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreference_cap_vss1 reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreference_cap_vss2 reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tuning branch
* The degeneration takes more off the tuning current where it is largest, in ff, so the band
* tunes no more than the 2-bit trim can take there, while xtune keeps most of its square law.
xtune_deg vdd tune_source vss sky130_fd_pr__res_high_po_1p41 l=4 $ about 1.2 kohm at tt
xtune tune_drain vctrl tune_source tune_source sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for overdrive at 0.45 vdd in slow and cold, l=4 for a square law
xreplica_deg vdd replica_source vss sky130_fd_pr__res_high_po_1p41 l=4 $ matches xtune_deg
* The replica is narrower than xtune so that the tuning branch still carries more than the
* replica at 0.45 vdd in fast and hot, where a dead zone would open at the top of the range.
xreplica replica_drain reference replica_source replica_source sky130_fd_pr__pfet_01v8_lvt w=34 l=4 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 0.85x xtune, cancels its threshold drift with temperature
cw_tune_well tune_source vss 30f $ n-well of xtune, bulk tied to its source
cw_replica_well replica_source vss 25f $ n-well of xreplica

* subtraction and mirrors
* The replica current is taken out at tune_drain, so xtune and xreplica both see a drain
* near 0.5 V and stay saturated over the lock range at every corner.
xreplica_diode replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ wide and lvt for a low drain voltage on xreplica
xreplica_mirror tune_drain replica_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ matches xreplica_diode
xtune_diode tune_drain tune_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ carries xtune less xreplica, matches xreplica_diode
xtune_mirror tune_sum tune_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ matches xtune_diode
* The output mirror runs with as little as 0.23 V across xtune_out in slow and cold. At l=1.5
* its w/l is 1.5 times that of l=2, which lowers vdsat by about a fifth while keeping the gate
* area, and so the tune_sum pole, below that of l=2 (l=1 holds the ratio worse at low vds and
* adds about 1.5% of temperature drift).
xtune_load tune_sum tune_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=184 l=1.5 ad=53.36 as=53.36 pd=368.58 ps=368.58 $ l=1.5, see above
xtune_out vring tune_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=478 l=1.5 ad=138.62 as=138.62 pd=956.58 ps=956.58 $ 2.6x xtune_load

* fixed share
xshare_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ takes the 10 ua of bias port ibias_ring
* The share gate is filtered near 21 khz because the reference noise would otherwise reach
* the ring through a mirror gain of 43. Hold shorts the filter for start-up.
xshare_r1 ibias share_filter1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ ten strips, 507 kohm at tt
xshare_r2 share_filter1 share_filter2 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r3 share_filter2 share_filter3 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r4 share_filter3 share_filter4 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r5 share_filter4 share_filter5 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r6 share_filter5 share_filter6 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r7 share_filter6 share_filter7 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r8 share_filter7 share_filter8 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r9 share_filter8 share_filter9 vss sky130_fd_pr__res_high_po_0p35 l=50
xshare_r10 share_filter9 share_gate vss sky130_fd_pr__res_high_po_0p35 l=50
* Four plates, because vring steps by about 0.18 V when hold is released and couples charge
* into share_gate through the drain overlap of xshare_out. With one plate share_gate kept
* 0.35 mV of it, which decays through the filter over microseconds and moved the ring by
* 0.1% during the counts after a band change.
xshare_cap1 share_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four plates, 7.2 pf beside about 8 pf of gate
xshare_cap2 share_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xshare_cap1
xshare_cap3 share_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xshare_cap1
xshare_cap4 share_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xshare_cap1
xshare_bypass_n ibias hold share_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the filter resistor while hold is high
xshare_bypass_p ibias hold_b share_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts where ibias sits too high for the nmos
* half-size dummies driven the other way take back the channel charge that the bypass leaves
* on share_gate when hold falls
xshare_dummy_n share_gate hold_b share_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xshare_bypass_n
xshare_dummy_p share_gate hold share_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xshare_bypass_p
xshare_out vring share_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=688 l=2 ad=199.52 as=199.52 pd=1376.58 ps=1376.58 $ 43x the diode, long and wide so it holds its current at 0.23 v in slow and cold

* share less a copy of the replica
* The replica sits near threshold, so its current rises about threefold from -40 to 125 C.
* A copy of it sourced into ibias takes that rise out of the share, which then falls when
* hot and cancels most of the ring's own speed-up there (drift at mid-range 2 to 6% at ss
* against 6 to 9% without it).
xcomp_sink comp_drain replica_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ 1/30 of xreplica_diode
xcomp_diode comp_drain comp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=2 for matching
xcomp_out ibias comp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcomp_diode

* vring decoupling
xdecap vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds vring over one cycle

* start-up hold
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
* Pulling node 7 low lets stage 3 drive node 4 to vring itself, so both holds fight only a
* pmos, and the current that they sink is limited by the ring sources.
xhold_n0 node0 hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outdrives the stage 3 pmos at the full ring current
xhold_n7 node7 hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0

* hold dummies for equal node loads
xdummy_n1 node1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0
xdummy_n2 node2 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0
xdummy_n3 node3 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0
xdummy_n4 node4 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0
xdummy_n5 node5 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0
xdummy_n6 node6 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xhold_n0

* band complements for the plate shorts
xband0_inv_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xband0_inv_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos
xband1_inv_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xband1_inv_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos
xband2_inv_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xband2_inv_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos

* stages, last pair crossed
xstage0 node0 node4 node1 node5 band0 band1 band2 band0_b band1_b band2_b vring vss ring_stage
xstage1 node1 node5 node2 node6 band0 band1 band2 band0_b band1_b band2_b vring vss ring_stage
xstage2 node2 node6 node3 node7 band0 band1 band2 band0_b band1_b band2_b vring vss ring_stage
xstage3 node3 node7 node4 node0 band0 band1 band2 band0_b band1_b band2_b vring vss ring_stage

* routing
cw_node0 node0 vss 3f $ wire estimate
cw_node1 node1 vss 3f $ wire estimate
cw_node2 node2 vss 3f $ wire estimate
cw_node3 node3 vss 3f $ wire estimate
cw_node4 node4 vss 3f $ wire estimate
cw_node5 node5 vss 3f $ wire estimate
cw_node6 node6 vss 3f $ wire estimate
cw_node7 node7 vss 3f $ wire estimate
cw_vring vring vss 10f $ wire estimate
cw_vctrl vctrl vss 5f $ wire estimate
cw_tune_sum tune_sum vss 5f $ wire estimate
cw_band0 band0 vss 10f $ wire estimate
cw_band1 band1 vss 10f $ wire estimate
cw_band2 band2 vss 10f $ wire estimate
cw_band0_b band0_b vss 10f $ wire estimate
cw_band1_b band1_b vss 10f $ wire estimate
cw_band2_b band2_b vss 10f $ wire estimate

.ends ring
