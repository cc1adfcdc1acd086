// Reset test of the d_cosim wrapper: counts output bits that are unknown once reset has acted.

`timescale 1ps / 1ps

module tb_hantic_ctrl_reset;

  localparam int TCNT = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  levels = 'x;           // hold hcell[1:0] test cmp p taken frame
  logic [42:0] pins;
  logic [42:0] seen_unknown = '0;
  int          samples = 0;

  hantic_ctrl_cosim dut (
    .pins_in    ({clk, rst_n, levels}),
    .pins_analog(pins[42:24]),
    .pins_bench (pins[23:0])
  );

  always #(TCNT / 2) clk = ~clk;

  // Sampled between edges; the first two edges are left to the reset synchroniser
  always @(negedge clk)
    if ($time > 2 * TCNT) begin
      samples++;
      for (int i = 0; i < 43; i++)
        if (pins[i] === 1'bx || pins[i] === 1'bz) seen_unknown[i] = 1'b1;
    end

  initial begin
    // Inputs are unknown while reset is held, as at power-up
    #(20 * TCNT + 300);
    levels = '0;
    rst_n  = 1'b1;
    #(300 * TCNT);
    if (samples < 300) $display("too few samples: %0d", samples);
    $display("unknowns = %0d", samples < 300 ? 43 : $countones(seen_unknown));
    $finish(0);
  end

endmodule
