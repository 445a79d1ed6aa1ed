.subckt oramp_clkgen CLK EN FIRE ALLOW PL1 PL2 PL3 PLB STROBE VDD VSS

* clock input buffer
xclkn_n clock_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, drives latch, gate and strobe
xclkn_p clock_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkb_n clock_b clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch clock only
xclkb_p clock_b clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cclock_n clock_n VSS 2f $ wire estimate
cclock_b clock_b VSS 2f $ wire estimate

* enable
xenn_n enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level
xenn_p enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fire and allow and enable
xdata_n1 data_n FIRE data_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a cycle to settle
xdata_n2 data_s1 ALLOW data_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_n3 data_s2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_p1 data_n FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_p2 data_n ALLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_p3 data_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gating latch, transparent while CLK is low
xlatch_pd latch_p1 data_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xlatch_pc latch clock_b latch_p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_nc latch clock_n latch_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_nd latch_n1 data_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchn_n latch_n latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatchn_p latch_n latch VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_pd keep_p1 latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum so the input stage wins
xkeep_pc latch clock_n keep_p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nc latch clock_b keep_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nd keep_n1 latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* firing request during CLK high
* clock_n is the earliest clock, so the request drops before the latch can open
xgate_n1 fire_gate clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xgate_n2 fire_gate latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_n3 fire_gate enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_p1 gate_p1 enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xgate_p2 gate_p2 latch_n gate_p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate_p3 fire_gate clock_n gate_p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgaten_n fire_gate_n fire_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load
xgaten_p fire_gate_n fire_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* non-overlap nor pair
xp1n_n1 phase1_n fire_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two first driver stages
xp1n_n2 phase1_n phase2_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n_p1 p1n_p phase2_late VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
xp1n_p2 phase1_n fire_gate p1n_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2n_n1 phase2_n fire_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as phase1_n
xp2n_n2 phase2_n phase1_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n_p1 p2n_p phase1_late VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2n_p2 phase2_n fire_gate_n p2n_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cphase1_n phase1_n VSS 5f $ wire estimate
cphase2_n phase2_n VSS 5f $ wire estimate

* overlap delays
xd1a_n d1a phase1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l sets the overlap, 0.16 to 0.52 ns over corners, short because the pump returns charge through its switches while both plates are high
xd1a_p d1a phase1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1b_n phase1_late d1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1b_p phase1_late d1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2a_n d2a phase2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2a_p d2a phase2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2b_n phase2_late d2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2b_p phase2_late d2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pl1 driver
xpl1a_n pl1_a phase1_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about seven
xpl1a_p pl1_a phase1_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpl1b_n pl1_b pl1_a VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ fanout about seven, fast edge into the last stage
xpl1b_p pl1_b pl1_a VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpl1c_n PL1 pl1_b VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.18 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 21 pf in 1.1 to 1.7 ns, l=0.18 to cut leakage when hot
xpl1c_p PL1 pl1_b VDD VDD sky130_fd_pr__pfet_01v8 w=260 l=0.18 ad=75.4 as=75.4 pd=520.58 ps=520.58

* pl3 driver
xpl3a_n pl3_a phase1_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of pl1
xpl3a_p pl3_a phase1_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpl3b_n pl3_b pl3_a VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpl3b_p pl3_b pl3_a VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpl3c_n PL3 pl3_b VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.18 ad=20.3 as=20.3 pd=140.58 ps=140.58
xpl3c_p PL3 pl3_b VDD VDD sky130_fd_pr__pfet_01v8 w=260 l=0.18 ad=75.4 as=75.4 pd=520.58 ps=520.58

* pl2 driver
xpl2a_n pl2_a phase2_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of pl1
xpl2a_p pl2_a phase2_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpl2b_n pl2_b pl2_a VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpl2b_p pl2_b pl2_a VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpl2c_n PL2 pl2_b VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.18 ad=20.3 as=20.3 pd=140.58 ps=140.58
xpl2c_p PL2 pl2_b VDD VDD sky130_fd_pr__pfet_01v8 w=260 l=0.18 ad=75.4 as=75.4 pd=520.58 ps=520.58

* plb driver
xplba_n plb_a phase2_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input load as pl2
xplba_p plb_a phase2_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xplbb_n plb_b plb_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pl2 scaled to 1.1 pf
xplbb_p plb_b plb_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xplbc_n PLB plb_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.1 pf at the pl2 edge rate
xplbc_p PLB plb_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* strobe delay
* the rc corner moves against the transistor corner (low at ss_cold, high at ff_hot), which holds the delay near 5 ns
xsd_n strobe_drive clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the resistor sets the edge
xsd_p strobe_drive clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr strobe_drive strobe_ramp VSS sky130_fd_pr__res_high_po_0p35 l=55 $ about 57 kohm
xsc strobe_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 ff, rc near 4 ns with the gate load
csc strobe_ramp VSS 5f $ plate and wire estimate
xss_n strobe_sense strobe_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak nmos against a short pmos centres the threshold and limits crowbar
xss_p strobe_sense strobe_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh_n strobe_sharp strobe_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xsh_p strobe_sharp strobe_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xso_n STROBE strobe_sharp VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 100 ff in 0.2 to 0.5 ns
xso_p STROBE strobe_sharp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends
