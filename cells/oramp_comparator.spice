.subckt oramp_comparator FB VREF STROBE FIRE VDD VSS

* preamplifier bias
* the tail follows (VDD - Vgs)/rbias and the loads are the same poly, so the load drop and
* the output common mode track the supply and cancel the sheet-resistance corner
* every poly segment is 17.85 um: 32 in series give the 600 kohm of the bias resistor and 8 the
* 150 kohm of a load, heads included, so that about 1.9 uA flows at tt
xrbias_1 VDD bias_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_2 bias_1 bias_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_3 bias_2 bias_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_4 bias_3 bias_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_5 bias_4 bias_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_6 bias_5 bias_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_7 bias_6 bias_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_8 bias_7 bias_8 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_9 bias_8 bias_9 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_10 bias_9 bias_10 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_11 bias_10 bias_11 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_12 bias_11 bias_12 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_13 bias_12 bias_13 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_14 bias_13 bias_14 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_15 bias_14 bias_15 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_16 bias_15 bias_16 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_17 bias_16 bias_17 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_18 bias_17 bias_18 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_19 bias_18 bias_19 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_20 bias_19 bias_20 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_21 bias_20 bias_21 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_22 bias_21 bias_22 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_23 bias_22 bias_23 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_24 bias_23 bias_24 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_25 bias_24 bias_25 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_26 bias_25 bias_26 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_27 bias_26 bias_27 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_28 bias_27 bias_28 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_29 bias_28 bias_29 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_30 bias_29 bias_30 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_31 bias_30 bias_31 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xrbias_32 bias_31 bias VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xbias bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the 4x copy matches
xtail tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x bias, about 7.5 uA; one 8 um finger, since four of 2 um mirror about 15 % less

* preamplifier
* each input is four fingers of 6 um, wl 48 um2 for matching and moderate inversion for gm
xfb_1 amp_fb FB tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb_2 amp_fb FB tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb_3 amp_fb FB tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb_4 amp_fb FB tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_1 amp_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_2 amp_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_3 amp_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_4 amp_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* each load is 150 kohm, drop 0.55 V, gain about 11
xload_fb_1 VDD load_fb_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_2 load_fb_1 load_fb_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_3 load_fb_2 load_fb_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_4 load_fb_3 load_fb_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_5 load_fb_4 load_fb_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_6 load_fb_5 load_fb_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_7 load_fb_6 load_fb_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_fb_8 load_fb_7 amp_fb VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_1 VDD load_ref_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_2 load_ref_1 load_ref_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_3 load_ref_2 load_ref_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_4 load_ref_3 load_ref_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_5 load_ref_4 load_ref_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_6 load_ref_5 load_ref_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_7 load_ref_6 load_ref_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.85
xload_ref_8 load_ref_7 amp_ref VSS sky130_fd_pr__res_high_po_0p35 l=17.85

* strongarm latch
xclock_fb common STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two halves, one on each side of the axis, fast discharge of the pair sources
xclock_ref common STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xclock_fb
xin_fb mid_fb amp_fb common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, offset divided by the preamp gain
xin_ref mid_ref amp_ref common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xin_fb
xcross_fb set_n reset_n mid_fb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration, longer than minimum for matching
xcross_ref reset_n set_n mid_ref VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcross_fb
xpcross_fb set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the losing side
xpcross_ref reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xpcross_fb
xreset_fb set_n STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well within the 25 ns reset
xreset_ref reset_n STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xreset_fb
xreset_mid_fb mid_fb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the last decision from mid_fb
xreset_mid_ref mid_ref STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xreset_mid_fb

* output buffers
* both inverters sit in the same state at every decision, so the latch state cannot load one
* side of the strongarm more than the other
* a low switching point keeps the dip of the losing output from reaching the latch
xinv_set_n set set_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, low switching point
xinv_set_p set set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low switching point
xinv_reset_n reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xinv_set_n
xinv_reset_p reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xinv_set_p

* sr latch
xfire_top fire_stack reset VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives 20 fF in well under 1 ns
xfire_bottom FIRE fire_n fire_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfire_top
xfire_reset FIRE reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, no ratio to win
xfire_hold FIRE fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xfire_n_top fire_n_stack set VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors xfire_top
xfire_n_bottom fire_n FIRE fire_n_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors xfire_bottom
xfire_n_set fire_n set VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors xfire_reset
xfire_n_hold fire_n FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors xfire_hold

.ends oramp_comparator
