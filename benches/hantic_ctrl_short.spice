* Bench build, with the short startup clear of rtl/rtl.mk; the delay matches benches/hantic_ctrl.spice
.model hantic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hantic_ctrl_short.vvp"] delay=100p
