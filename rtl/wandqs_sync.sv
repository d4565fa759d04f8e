// Flop synchroniser for a level or a Gray-coded vector crossing into the clock domain of clk.
`timescale 1ns / 1ps

module wandqs_sync #(parameter int WIDTH = 1, parameter int STAGES = 2) (
  input  logic             clk,
  input  logic             rst_n,          // asynchronous, in the domain of clk
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  // The flow's constraints find each crossing by this module's instance name. stage[0] is the
  // only flop that samples the other domain.
  logic [WIDTH-1:0] stage [STAGES];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int s = 0; s < STAGES; s++)
        stage[s] <= '0;
    else begin
      stage[0] <= d;
      for (int s = 1; s < STAGES; s++)
        stage[s] <= stage[s-1];
    end

  assign q = stage[STAGES-1];
endmodule
