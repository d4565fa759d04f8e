// Reset synchroniser: asserted at once, released on the clock, and only while release is allowed.
`timescale 1ns / 1ps

module wandqs_reset_sync #(parameter int STAGES = 2) (
  input  logic clk,
  input  logic rst_n,              // asynchronous assert
  input  logic allow,              // release may begin, in the domain of clk
  output logic rst_sync_n
);
  logic [STAGES-1:0] stage;

  // Once the first stage is set it holds, so a later drop of allow never asserts the reset again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= '0;
    else
      stage <= {stage[STAGES-2:0], stage[0] | allow};

  assign rst_sync_n = stage[STAGES-1];
endmodule
