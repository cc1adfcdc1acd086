* Product build, with the 256-cycle startup clear
* The output delay stands for a flip-flop's clock-to-output, so it is set here rather than left at 1 ns.
.model hantic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hantic_ctrl.vvp"] delay=100p
