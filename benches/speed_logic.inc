.model speed_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/oramp_speed.vvp"]
