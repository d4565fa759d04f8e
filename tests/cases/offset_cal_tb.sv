// Replays start and decision from a file, one line a clock, and prints the outputs after each edge.
`timescale 1ns / 1ps

module offset_cal_tb #(parameter int SETTLE = 8, parameter int VOTES = 16);

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, decision = 1'b0;
  logic [4:0] trim;
  logic       busy, done, fail;
  integer     stimulus, result, code;
  integer     start_in, decision_in;

  wandqs_offset_cal #(.SETTLE(SETTLE), .VOTES(VOTES)) dut (.*);

  always #5 clk = ~clk;

  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    result   = $fopen("response.txt", "w");
    if (stimulus == 0 || result == 0) $fatal(1, "cannot open the stimulus or response file");
    #12 rst_n = 1'b1;
    $fdisplay(result, "%0d %0d %0d %0d", trim, busy, done, fail);
    while (!$feof(stimulus)) begin
      code = $fscanf(stimulus, "%d %d\n", start_in, decision_in);
      if (code == 2) begin
        @(negedge clk);
        start    = start_in[0];
        decision = decision_in[0];
        @(posedge clk);
        #1 $fdisplay(result, "%0d %0d %0d %0d", trim, busy, done, fail);
      end
    end
    $fclose(result);
    $finish;
  end

endmodule
