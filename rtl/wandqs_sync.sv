// Flop synchroniser for a level or a Gray-coded vector crossing into the clock domain of clk.
`timescale 1ns / 1ps

module wandqs_sync #(parameter int WIDTH = 1, parameter int STAGES = 2) (
  input  logic             clk,
  input  logic             rst_n,          // asynchronous, in the domain of clk
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  // The flow's constraints find each crossing by this module's instance name. first is the only
  // flop that samples the other domain, and the stages behind it give it time to resolve.
  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      first <= '0;
    else
      first <= d;

  if (STAGES == 1) begin : direct
    assign q = first;
  end else begin : settle
    logic [STAGES-2:0][WIDTH-1:0] stage;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        stage <= '0;
      else begin
        stage[0] <= first;
        for (int s = 1; s < STAGES - 1; s++)
          stage[s] <= stage[s-1];
      end

    assign q = stage[STAGES-2];
  end
endmodule
