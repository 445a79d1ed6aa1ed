* speed controller: rtl/oramp_speed.sv in icarus between kit buffers
.subckt oramp_speed CLK EN SLOW AUTO FIRE ALLOW MODE VDD VSS

* inputs through kit buffers, so each pin loads its driver with a real gate
xbuf_clk CLK VSS VSS VDD VDD clk_in sky130_fd_sc_hd__buf_1
xbuf_en EN VSS VSS VDD VDD en_in sky130_fd_sc_hd__buf_1
xbuf_slow SLOW VSS VSS VDD VDD slow_in sky130_fd_sc_hd__buf_1
xbuf_auto AUTO VSS VSS VDD VDD auto_in sky130_fd_sc_hd__buf_1
xbuf_fire FIRE VSS VSS VDD VDD fire_in sky130_fd_sc_hd__buf_1

* one threshold and no unknown band, because 1-x-0 would count as two edges in verilog
aclk [clk_in en_in slow_in auto_in fire_in] [dclk den dslow dauto dfire] speed_in
.model speed_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=50p fall_delay=50p)

aspeed [dclk den dslow dauto dfire] [dallow dmode] speed_logic
* speed_logic (d_cosim) is defined by the testbench, which knows where the compiled rtl lies

* the bridge only drives the buffer's gate, never an analog block
aout [dallow dmode] [aallow amode] speed_out
.model speed_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f)

xbuf_allow aallow VSS VSS VDD VDD ALLOW sky130_fd_sc_hd__buf_2
xbuf_mode amode VSS VSS VDD VDD MODE sky130_fd_sc_hd__buf_2
.ends oramp_speed
