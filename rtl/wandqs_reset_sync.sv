// Reset synchroniser: asserted at once, released on the clock, and only while release is allowed.
`timescale 1ns / 1ps

module wandqs_reset_sync #(parameter int STAGES = 2) (
  input  logic clk,
  input  logic rst_n,              // asynchronous assert
  input  logic allow,              // release may begin, in the domain of clk
  output logic rst_sync_n
);
  // first is the only flop whose reset release is asynchronous to clk.
  logic                first;
  logic [STAGES-2:0]   stage;

  // Once first is set it holds, so a later drop of allow never asserts the reset again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= 1'b0;
      stage <= '0;
    end else begin
      first    <= first | allow;
      stage[0] <= first;
      for (int s = 1; s < STAGES - 1; s++)
        stage[s] <= stage[s-1];
    end

  assign rst_sync_n = stage[STAGES-2];
endmodule
