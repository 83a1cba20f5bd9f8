// Divider bench plan counter

`timescale 1ns / 1ps

module divider_plan (
  input  logic [1:0] control,
  output logic [3:0] d
);

  logic       rst, div;
  logic [5:0] count;
  logic       low;

  assign {rst, div} = control;

  // Count on every rising edge of div
  // Reset leaves the count at 63, so the first edge brings 0.
  always_ff @(posedge div or posedge rst)
    if (rst)
      count <= '1;
    else
      count <= count + 6'd1;

  // Decode P
  // Counts up to 31 give P = count[4:1], each ratio for two periods. From 32
  // on, count[1:0] gives 21, 30, 22, 29.
  assign low = count[1] ^ count[0];
  assign d = count[5] ? {count[0], 1'b1, low, ~low} : count[4:1];

endmodule
