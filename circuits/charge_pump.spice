.subckt charge_pump up up_b down down_b enable code0 code1 iref vctrl replica ngate vdd vss

* switch drive
* Every switch gate is one inv_4 from its own pfd output, so the up and down
* pairs see the same stage and edge. Enable acts on the output path below and
* never on these gates.
xsink_on up_b vss vss vdd vdd sink_on sky130_fd_sc_hd__inv_4
xsink_off up vss vss vdd vdd sink_off sky130_fd_sc_hd__inv_4
xsource_on_b down vss vss vdd vdd source_on_b sky130_fd_sc_hd__inv_4
xsource_on down_b vss vss vdd vdd source_on sky130_fd_sc_hd__inv_4

* code decode
xstep1_b code0 code1 vss vss vdd vdd step1_b sky130_fd_sc_hd__nor2_1
xstep1 step1_b vss vss vdd vdd step1 sky130_fd_sc_hd__inv_1
xstep2_b code1 vss vss vdd vdd step2_b sky130_fd_sc_hd__inv_1
xstep2 step2_b vss vss vdd vdd step2 sky130_fd_sc_hd__inv_1
xstep3_b code0 code1 vss vss vdd vdd step3_b sky130_fd_sc_hd__nand2_1
xstep3 step3_b vss vss vdd vdd step3 sky130_fd_sc_hd__inv_1

* source mirror
* Widths are 2.145 um per uA of output for the 2.88 uA iref into a 6 um
* diode, so the segments add to 6.1, 8.2, 10.9 and 14.7 uA with the mirror
* drains held about 0.6 V below vdd by the cascode. A new code current takes
* the same ratio. Steps 1 to 3 are switched at the gate to keep the drain
* headroom.
* lvt for the follower headroom in bias, l=2 for output resistance
xref_diode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6.1 uA base
xsource0 mirror iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.08 l=2 ad=3.79 as=3.79 pd=26.74 ps=26.74
* 2.1 uA step
xsource1 mirror gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.49 l=2 ad=1.30 as=1.30 pd=9.56 ps=9.56
* 2.7 uA step
xsource2 mirror gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.86 l=2 ad=1.70 as=1.70 pd=12.30 ps=12.30
* 3.7 uA step
xsource3 mirror gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.00 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* segment gates
* lvt pass, because the iref gate sits only about 1 V above ground at slow
* and cold. l=1 keeps the leak of the off ones into iref near 6 nA at fast
* and hot, where l=0.35 leaked 0.3 uA each and cut code 0 by a quarter.
xpass1 gate1 step1_b iref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass2 gate2 step2_b iref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass3 gate3 step3_b iref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, carries no current
xpark1 gate1 step1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpark2 gate2 step2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpark3 gate3 step3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* cascode bias
* Each bias diode carries a copy of iref. The sink's cascode leaves it about
* 0.17 V, and the source's leaves the segments about 0.6 V, at slow.
xcascode_copy cascode_n_gate iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcascode_n_diode cascode_n_gate cascode_n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=3 ad=0.2 as=0.2 pd=1.98 ps=1.98
xcascode_p_sink cascode_p_gate bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_p_diode cascode_p_gate cascode_p_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_copy bias_n iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source cascode
* small, so that the switched node below it carries only a few fF and
* moves little charge when it jumps between dump and vctrl
xsource_cascode source cascode_p_gate mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source steering
* Each path is a transmission gate, and each inverter drives the pfet of one
* path and the nfet of the other. A pfet alone sits in saturation below about
* 0.3 vdd when cold, and the node it switches recovered over several hundred ps.
xsource_out source_output source_on_b source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_out_n source source_on source_output vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_dump source_dump source_on source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_dump_n source source_on_b source_dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink
* vov near 0.12 V at 16 uA, to stay saturated at 0.2 vdd
xsink sink_mirror ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_cascode sink cascode_n_gate sink_mirror vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink steering
* minimum length for small charge injection
xsink_out sink_output sink_on sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_dump sink_dump sink_off sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output enable
* With enable low both output paths are parked on dump, so neither current
* reaches vctrl. Each dump path carries a copy of its enable device, so that
* each current source sees the same drop in both states.
xenable_b enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
* lvt, because a standard device is nearly off at 0.45 vdd at slow and cold
xsink_enable sink_output enable vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_park sink_output enable_b dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_match sink_dump vdd dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_enable source_output enable vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_park source_output enable_b dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_match source_dump vdd dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump
* The steered-off currents go to dump, which follows vctrl, so the switched
* nodes change little at each edge.
xdump_buffer vctrl dump iref vdd vss dump_buffer

* replica
* A full copy of the segments and the sink, on all the time and free of the
* switched currents. The replica amplifier holds replica at cap_top by ngate,
* which sets the sink current equal to the source.
xcopy0 copy_mirror iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.08 l=2 ad=3.79 as=3.79 pd=26.74 ps=26.74
xcopy1 copy_mirror gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.49 l=2 ad=1.30 as=1.30 pd=9.56 ps=9.56
xcopy2 copy_mirror gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.86 l=2 ad=1.70 as=1.70 pd=12.30 ps=12.30
xcopy3 copy_mirror gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.00 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_cascode replica cascode_p_gate copy_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_sink copy_sink ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_sink_cascode replica cascode_n_gate copy_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop compensation
* 25.8 kohm at tt with 5.2 pf in four plates, a zero near 1.2 MHz that damps
* the replica loop
xzero_r ngate zero vss sky130_fd_pr__res_high_po_0p35 l=25
xzero_c1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25.33 l=25.33
xzero_c2 zero vss sky130_fd_pr__cap_mim_m3_1 w=25.33 l=25.33
xzero_c3 zero vss sky130_fd_pr__cap_mim_m3_1 w=25.33 l=25.33
xzero_c4 zero vss sky130_fd_pr__cap_mim_m3_1 w=25.33 l=25.33

.ends charge_pump
