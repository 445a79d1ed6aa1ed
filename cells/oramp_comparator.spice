.subckt oramp_comparator FB VREF STROBE FIRE VDD VSS

* preamplifier bias
* the tail follows (VDD - Vgs)/rbias and the loads are the same poly, so the load drop and
* the output common mode track the supply and cancel the sheet-resistance corner
xrbias VDD bias VSS sky130_fd_pr__res_high_po_0p35 l=600 $ 600 kohm, about 1.9 uA at tt
xbias bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the 4x copy matches
xtail tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x bias, about 7.5 uA

* preamplifier
xfb amp_fb FB tail VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wl 48 um2 for matching, moderate inversion for gm
xref amp_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches mfb
xload_fb VDD amp_fb VSS sky130_fd_pr__res_high_po_0p35 l=150 $ 150 kohm, drop 0.55 V, gain about 11
xload_ref VDD amp_ref VSS sky130_fd_pr__res_high_po_0p35 l=150 $ matches xload_fb

* strongarm latch
xclock common STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge of the pair sources
xin_fb mid_fb amp_fb common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, offset divided by the preamp gain
xin_ref mid_ref amp_ref common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches min_fb
xcross_fb set_n reset_n mid_fb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration, longer than minimum for matching
xcross_ref reset_n set_n mid_ref VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches mcross_fb
xpcross_fb set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the losing side
xpcross_ref reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches mpcross_fb
xreset_fb set_n STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well within the 25 ns reset
xreset_ref reset_n STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as mreset_fb
xreset_mid_fb mid_fb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the last decision from mid_fb
xreset_mid_ref mid_ref STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as mreset_mid_fb

* output buffers
* both inverters sit in the same state at every decision, so the latch state cannot load one
* side of the strongarm more than the other
* a low switching point keeps the dip of the losing output from reaching the latch
xinv_set_n set set_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, low switching point
xinv_set_p set set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low switching point
xinv_reset_n reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches minv_set_n
xinv_reset_p reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches minv_set_p

* sr latch
xfire_top fire_stack reset VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives 20 fF in well under 1 ns
xfire_bottom FIRE fire_n fire_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as mfire_top
xfire_reset FIRE reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, no ratio to win
xfire_hold FIRE fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xfire_n_top fire_n_stack set VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors mfire_top
xfire_n_bottom fire_n FIRE fire_n_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors mfire_bottom
xfire_n_set fire_n set VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors mfire_reset
xfire_n_hold fire_n FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors mfire_hold

* wire estimates
cwire_amp_fb amp_fb VSS 5f
cwire_amp_ref amp_ref VSS 5f
cwire_mid_fb mid_fb VSS 1f
cwire_mid_ref mid_ref VSS 1f
cwire_set set_n VSS 2f
cwire_reset reset_n VSS 2f
cwire_fire FIRE VSS 2f
cwire_fire_n fire_n VSS 2f
cwire_set_out set VSS 1f
cwire_reset_out reset VSS 1f
cwire_common common VSS 1f
cwire_tail tail VSS 3f

.ends oramp_comparator
