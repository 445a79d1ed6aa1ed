* speed controller: rtl/oramp_speed.sv in icarus, buffered by kit cells
.subckt oramp_speed CLK EN SLOW AUTO ALLOW MODE VDD VSS

* one threshold and no unknown band, because 1-x-0 would count as two falling edges in verilog
aclk [CLK EN SLOW AUTO] [dclk den dslow dauto] speed_in
.model speed_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=50p fall_delay=50p)

aspeed [dclk den dslow dauto] [dallow dmode] speed_logic
* speed_logic (d_cosim) is defined by the testbench, which knows where the compiled rtl lies

* the bridge only drives the buffer's gate, never an analog block
aout [dallow dmode] [aallow amode] speed_out
.model speed_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f)

xbuf_allow aallow VSS VSS VDD VDD ALLOW sky130_fd_sc_hd__buf_2
xbuf_mode amode VSS VSS VDD VDD MODE sky130_fd_sc_hd__buf_2
.ends oramp_speed
