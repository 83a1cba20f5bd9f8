// Modulator shell for d_cosim

`timescale 1ns / 1ps

module mash111_cosim #(
  parameter logic [4:0]  K_WORD = 5'd25,
  parameter logic [23:0] F_WORD = 24'd10066330
) (
  input  logic [3:0] control,
  output logic [3:0] P
);

  logic        rst, hold, force_p, clk_div;
  logic [4:0]  k_word;
  logic [23:0] f_word;
  integer      warmup;
  logic        warming = 1'b1;
  logic        warm_rst = 1'b0;
  logic        warm_clk = 1'b0;

  assign {hold, force_p} = control[2:1];
  assign rst = warming ? warm_rst : control[3];
  assign clk_div = warming ? warm_clk : control[0];

  // Take K and F from plusargs when given
  // ngspice lowercases the strings in sim_args, so the names are lowercase.
  initial begin
    if (!$value$plusargs("k=%d", k_word))
      k_word = K_WORD;
    if (!$value$plusargs("f=%d", f_word))
      f_word = F_WORD;
    if (!$value$plusargs("warmup=%d", warmup))
      warmup = 0;

    // Reset and clock the modulator warmup times at time zero
    // Outputs that change later without an input event can be lost in
    // d_cosim, so the warm-up takes no simulated time. Each edge is a
    // nonblocking update, which lets every flop settle before the next one.
    if (warmup > 0) begin
      warm_rst <= 1'b1;
      @(posedge warm_rst) warm_rst <= 1'b0;
      @(negedge warm_rst);
      repeat (warmup) begin
        warm_clk <= 1'b1;
        @(posedge warm_clk) warm_clk <= 1'b0;
        @(negedge warm_clk);
      end
    end
    warming <= 1'b0;
  end

  mash111 modulator (
    .clk_div,
    .rst,
    .K(k_word),
    .F(f_word),
    .hold,
    .force_p,
    .p_force(4'd0),
    .p_trim(4'd0),
    .offset_next(),
    .P,
    .p_sequence()
  );

endmodule
