// Vector wrapper of hantic_ctrl for ngspice d_cosim (Icarus).

`timescale 1ps / 1ps

// The Icarus shim of d_cosim handles at most 32 bits a port (a change above bit 31 hangs
// the transient), so the outputs are split in two vectors, kept in this order.
module hantic_ctrl_cosim #(
  parameter int STARTUP = 256       // benches build a shorter clear with iverilog -P
) (
  input  wire [9:0]  pins_in,       // clk rst_n hold hcell[1:0] test cmp p taken frame
  output wire [18:0] pins_analog,   // to the analog blocks
  output wire [23:0] pins_bench     // read by the testbench
);

  wire       wrst, arm, run, brst, tmode, tstart, tstop, valid, timeout, tflag, tlong, stop;
  wire [3:0] wsel, clr, rsel;
  wire [8:0] code;
  wire [1:0] code_cell;
  wire [7:0] lost;

  hantic_ctrl #(.STARTUP(STARTUP)) ctrl (
    .clk      (pins_in[9]),
    .rst_n    (pins_in[8]),
    .hold     (pins_in[7]),
    .hcell    (pins_in[6:5]),
    .test     (pins_in[4]),
    .cmp      (pins_in[3]),
    .p        (pins_in[2]),
    .taken    (pins_in[1]),
    .frame    (pins_in[0]),
    .wrst     (wrst),
    .arm      (arm),
    .wsel     (wsel),
    .clr      (clr),
    .rsel     (rsel),
    .run      (run),
    .brst     (brst),
    .tmode    (tmode),
    .tstart   (tstart),
    .tstop    (tstop),
    .code     (code),
    .code_cell(code_cell),
    .valid    (valid),
    .timeout  (timeout),
    .tflag    (tflag),
    .tlong    (tlong),
    .lost     (lost),
    .stop     (stop)
  );

  // Same order as the pins of hantic_logic, first node on the highest bit. WRST, BRST and
  // CLR leave inverted and pass inverting drivers: ngspice solves the operating point with
  // every output at 0, and this way it already sees the width generator, RBUS and the
  // cells held in reset.
  assign pins_analog = {~wrst, arm, tmode, tstart, tstop, run, ~brst, wsel, ~clr, rsel};
  assign pins_bench  = {valid, code, code_cell, timeout, tflag, tlong, stop, lost};

endmodule
