// PRBS7 generator and checker for one DQ bit, one 16-bit word a cycle.
`timescale 1ns / 1ps

module wandqs_prbs #(parameter logic [6:0] SEED = 7'h7F) (
  input  logic        clk, rst_n,
  input  logic        restart,          // traffic: reload the seed and clear the counters
  input  logic        training,         // compare training reads, counters untouched
  input  logic        training_restart, // training read: reload the seed
  input  logic        word_valid,
  input  logic [15:0] word,             // bit 0 first in time
  input  logic        first_word,       // no bit precedes this word
  input  logic        last_word,        // no bit follows this word
  input  logic        count_enable,
  output logic        error_now,        // word differs from the pattern
  output logic        error_next,       // word differs from the pattern one bit later
  output logic        error_previous,   // word differs from the pattern one bit earlier
  output logic [15:0] error_count,      // saturating
  output logic [31:0] bits_checked
);
  logic [6:0]  traffic_state;           // last seven pattern bits, [0] the newest
  logic [6:0]  training_state;
  logic [6:0]  state;
  logic [16:0] stream;
  logic [6:0]  state_after;
  logic [15:0] diff_now, diff_next, diff_previous;
  logic [4:0]  ones;

  // NEXT SEVENTEEN BITS
  function automatic logic [16:0] advance(input logic [6:0] start);
    logic [6:0]  s;
    logic [16:0] bits;
    s = start;
    for (int i = 0; i < 17; i++) begin
      bits[i] = s[6] ^ s[5];
      s = {s[5:0], bits[i]};
    end
    return bits;
  endfunction

  function automatic logic [4:0] count_ones(input logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++)
      total = total + 5'(value[i]);
    return total;
  endfunction

  // A recalibration window in the middle of traffic keeps the traffic's place in the pattern.
  assign state       = training ? training_state : traffic_state;
  assign stream      = advance(state);
  assign state_after = {stream[9], stream[10], stream[11], stream[12], stream[13], stream[14], stream[15]};

  // COMPARES, with the bits outside the burst masked
  assign diff_now      = word ^ stream[15:0];
  assign diff_next     = (word ^ stream[16:1]) & {~last_word, 15'h7FFF};
  assign diff_previous = (word ^ {stream[14:0], state[0]}) & {15'h7FFF, ~first_word};
  assign ones          = count_ones(diff_now);

  assign error_now      = word_valid && (diff_now != '0);
  assign error_next     = word_valid && (diff_next != '0);
  assign error_previous = word_valid && (diff_previous != '0);

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      training_state <= SEED;
    else if (training_restart)
      training_state <= SEED;
    else if (word_valid && training)
      training_state <= state_after;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      traffic_state <= SEED;
      error_count   <= '0;
      bits_checked  <= '0;
    end else if (restart) begin
      traffic_state <= SEED;
      error_count   <= '0;
      bits_checked  <= '0;
    end else if (word_valid && !training) begin
      traffic_state <= state_after;
      if (count_enable) begin
        if (error_count + 16'(ones) < error_count)
          error_count <= '1;
        else
          error_count <= error_count + 16'(ones);
        if (bits_checked < 32'hFFFF_FFF0)
          bits_checked <= bits_checked + 32'd16;
      end
    end
endmodule
