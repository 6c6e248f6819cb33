.subckt divider clock p0 p1 p2 s0 s1 s2 reset out vdd vss

* 4/5 core
xprescaler clock mc pclk vdd vss prescaler45
cw_clock clock vss 2f $ wire estimate
cw_mc mc vss 4f $ wire estimate
cw_pclk pclk vss 6f $ wire estimate
xmn_pclk pclk_b pclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the retiming flop
xmp_pclk pclk_b pclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
cw_pclk_b pclk_b vss 2f $ wire estimate

* program counter
* clear is still high at the prescaler edge after term_q rises, so the count holds 2 for two
* periods and term_q rises once it equals p. bit 1 is read from pc1_q directly to clear to 2.
xpc0 pclk pc0_q clear pc0_q vdd vss counter_dff
xpc1 pc0_q pc1_q clear pc1_q vdd vss counter_dff
xmn_pc1 pc1_b pc1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_pc1 pc1_b pc1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xpc2 pc1_b pc2_q clear pc2_q vdd vss counter_dff
cw_pc0_q pc0_q vss 3f $ wire estimate
cw_pc1_q pc1_q vss 3f $ wire estimate
cw_pc1_b pc1_b vss 2f $ wire estimate
cw_pc2_q pc2_q vss 3f $ wire estimate

* true polarity of program bits 0 and 2
xmn_pc0_t pc0_t pc0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_pc0_t pc0_t pc0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xmn_pc2_t pc2_t pc2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_pc2_t pc2_t pc2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos

* complements of p and s
xmn_p0_b p0_b p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_p0_b p0_b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmn_p1_b p1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_p1_b p1_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmn_p2_b p2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_p2_b p2_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmn_s0_b s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_s0_b s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmn_s1_b s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_s1_b s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmn_s2_b s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input
xmp_s2_b s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static input

* program count equals p, match = not(bit xor p)
xmp_mp0_1 mp0_mid pc0_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos stack of two
xmp_mp0_2 mp0_mid p0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp0_3 match_p0 pc0_q mp0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp0_4 match_p0 p0 mp0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_mp0_1 match_p0 pc0_t mp0_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp0_2 mp0_n1 p0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp0_3 match_p0 pc0_q mp0_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp0_4 mp0_n2 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_mp1_1 mp1_mid pc1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp1_2 mp1_mid p1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp1_3 match_p1 pc1_b mp1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp1_4 match_p1 p1 mp1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_mp1_1 match_p1 pc1_q mp1_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp1_2 mp1_n1 p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp1_3 match_p1 pc1_b mp1_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp1_4 mp1_n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_mp2_1 mp2_mid pc2_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp2_2 mp2_mid p2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp2_3 match_p2 pc2_q mp2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_mp2_4 match_p2 p2 mp2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_mp2_1 match_p2 pc2_t mp2_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp2_2 mp2_n1 p2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp2_3 match_p2 pc2_q mp2_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_mp2_4 mp2_n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_p_0 neq_p match_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_p_1 neq_p match_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_p_2 neq_p match_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_neq_p_0 neq_p match_p0 neq_p_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
xmn_neq_p_1 neq_p_n1 match_p1 neq_p_n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
xmn_neq_p_2 neq_p_n2 match_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
cw_neq_p neq_p vss 2f $ wire estimate

* terminal count, high for one prescaler period
xterm pclk neq_p term_q vdd vss tspc_dff
cw_term_q term_q vss 2f $ wire estimate
xmn_term_b term_b term_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and regular vt, threshold above the early level of term_q
xmp_term_b term_b term_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt and wide, so term_q charged early reads as low
cw_term_b term_b vss 2f $ wire estimate

* clear is terminal count or reset
xmp_clear_b_t clear_b_mid term_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp_term_b
xmp_clear_b_r clear_b reset clear_b_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, in series with xmp_clear_b_t
xmn_clear_b_t clear_b term_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmn_term_b
xmn_clear_b_r clear_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_clear clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six clear gates and their wire
xmp_clear clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos
cw_clear clear vss 8f $ wire estimate

* swallow counter clock stops once the count equals s
xmp_sclk_p sclk_mid pclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x nmos, two in series
xmp_sclk_m sclk mc sclk_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xmp_sclk_p
xmn_sclk_p sclk pclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_sclk_m sclk mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
cw_sclk sclk vss 2f $ wire estimate

* swallow counter
* it counts on falling prescaler edges, which come two input periods before the core samples
* mc, so the period that starts with clear is counted too and s = p works.
xsc0 sclk sc0_q clear sc0_q vdd vss counter_dff
xsc1 sc0_q sc1_q clear sc1_q vdd vss counter_dff
xsc2 sc1_q sc2_q clear sc2_q vdd vss counter_dff
cw_sc0_q sc0_q vss 3f $ wire estimate
cw_sc1_q sc1_q vss 3f $ wire estimate
cw_sc2_q sc2_q vss 3f $ wire estimate
xmn_sc0_t sc0_t sc0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_sc0_t sc0_t sc0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xmn_sc1_t sc1_t sc1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_sc1_t sc1_t sc1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xmn_sc2_t sc2_t sc2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_sc2_t sc2_t sc2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos

* swallow count equals s
xmp_ms0_1 ms0_mid sc0_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms0_2 ms0_mid s0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms0_3 match_s0 sc0_q ms0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms0_4 match_s0 s0 ms0_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_ms0_1 match_s0 sc0_t ms0_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms0_2 ms0_n1 s0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms0_3 match_s0 sc0_q ms0_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms0_4 ms0_n2 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_ms1_1 ms1_mid sc1_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms1_2 ms1_mid s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms1_3 match_s1 sc1_q ms1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms1_4 match_s1 s1 ms1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_ms1_1 match_s1 sc1_t ms1_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms1_2 ms1_n1 s1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms1_3 match_s1 sc1_q ms1_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms1_4 ms1_n2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_ms2_1 ms2_mid sc2_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms2_2 ms2_mid s2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms2_3 match_s2 sc2_q ms2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmp_ms2_4 match_s2 s2 ms2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmp_mp0_1
xmn_ms2_1 match_s2 sc2_t ms2_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms2_2 ms2_n1 s2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms2_3 match_s2 sc2_q ms2_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_ms2_4 ms2_n2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_s_0 neq_s match_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_s_1 neq_s match_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmp_neq_s_2 neq_s match_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmn_neq_s_0 neq_s match_s0 neq_s_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
xmn_neq_s_1 neq_s_n1 match_s1 neq_s_n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
xmn_neq_s_2 neq_s_n2 match_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three

* modulus control, high divides by 4
xmn_mc mc neq_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ drives the merged gate of flop a and the sclk gate
xmp_mc mc neq_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 2x nmos

* retiming on the falling prescaler edge, two input periods after term_q moves
xretime pclk_b term_b ret_q vdd vss tspc_dff
cw_ret_q ret_q vss 2f $ wire estimate

* output driver
xoutput ret_q out vdd vss divider_output

.ends divider

.subckt divider_output ret_q out vdd vss

* The first stage keeps its high threshold against the early level of ret_q, and its weak
* pull-down then only drives a minimum inverter. Two more stages give out an edge close to a
* kit buf_2's, because the pfd's down flop fires late on a slow divided edge.
xmn_out_b out_b ret_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmn_term_b
xmp_out_b out_b ret_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp_term_b
xmn_out_c out_c out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on out_b
xmp_out_c out_c out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nmos
xmn_out_d out_d out_c vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about three
xmp_out_d out_d out_c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos
xmn_out out out_d vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pfd input, buf_2 to the logic and 10 fF of route
xmp_out out out_d vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x nmos
cw_out_b out_b vss 1f $ wire estimate
cw_out_d out_d vss 1f $ wire estimate
cw_out out vss 5f $ wire estimate

.ends divider_output
