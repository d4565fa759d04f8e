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
  output logic        error_now,        // last cycle's word differs from the pattern
  output logic        error_next,       // ... from the pattern one bit later
  output logic        error_previous,   // ... from the pattern one bit earlier
  output logic [15:0] error_count,      // saturating
  output logic [31:0] bits_checked
);
  logic [6:0]  traffic_state;           // last seven pattern bits, [0] the newest
  logic [6:0]  training_state;
  logic [6:0]  traffic_next, training_next;
  logic [16:0] stream;
  logic [6:0]  state_after;
  logic [15:0] diff_now, diff_next, diff_previous;
  logic [3:0]  ones [2];                // errors of the held word, counted a cycle later
  logic        ones_valid;
  logic [16:0] error_sum;

  // popped word, registered with its pattern state so the FIFO's read mux ends at a flop
  logic        held_valid;
  logic [15:0] held_word;
  logic [6:0]  held_state;
  logic        held_first, held_last, held_training, held_count;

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

  function automatic logic [3:0] count_ones(input logic [7:0] value);
    logic [2:0] nibbles [2];
    for (int i = 0; i < 2; i++)
      nibbles[i] = 3'(2'(value[4*i]) + 2'(value[4*i+1])) + 3'(2'(value[4*i+2]) + 2'(value[4*i+3]));
    return 4'(nibbles[0]) + 4'(nibbles[1]);
  endfunction

  // WORD REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held_valid <= 1'b0;
    else
      held_valid <= word_valid;

  // Only the valid takes the pop, so the pop drives no enables here.
  always_ff @(posedge clk) begin
    held_word     <= word;
    held_state    <= training ? training_next : traffic_next;
    held_first    <= first_word;
    held_last     <= last_word;
    held_training <= training;
    held_count    <= count_enable;
  end

  assign stream      = advance(held_state);
  assign state_after = {stream[9], stream[10], stream[11], stream[12], stream[13], stream[14], stream[15]};

  // COMPARES, with the bits outside the burst masked
  assign diff_now      = held_word ^ stream[15:0];
  assign diff_next     = (held_word ^ stream[16:1]) & {~held_last, 15'h7FFF};
  assign diff_previous = (held_word ^ {stream[14:0], held_state[0]}) & {15'h7FFF, ~held_first};

  assign error_now      = held_valid && (diff_now != '0);
  assign error_next     = held_valid && (diff_next != '0);
  assign error_previous = held_valid && (diff_previous != '0);

  // STATE AND COUNTERS
  // The popcount tree is split at its bytes, whose counts are registered, so the count trails its
  // word by a cycle.
  always_ff @(posedge clk)
    for (int i = 0; i < 2; i++)
      ones[i] <= count_ones(diff_now[8*i +: 8]);

  assign error_sum = 17'(error_count) + 17'(ones[0]) + 17'(ones[1]);

  // A recalibration window in the middle of traffic keeps the traffic's place in the pattern.
  always_comb begin
    training_next = training_state;
    traffic_next  = traffic_state;
    if (training_restart)
      training_next = SEED;
    else if (held_valid && held_training)
      training_next = state_after;
    if (restart)
      traffic_next = SEED;
    else if (held_valid && !held_training)
      traffic_next = state_after;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      training_state <= SEED;
      traffic_state  <= SEED;
    end else begin
      training_state <= training_next;
      traffic_state  <= traffic_next;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ones_valid    <= 1'b0;
      error_count   <= '0;
      bits_checked  <= '0;
    end else if (restart) begin
      ones_valid    <= 1'b0;
      error_count   <= '0;
      bits_checked  <= '0;
    end else begin
      ones_valid <= held_valid && !held_training && held_count;
      if (ones_valid) begin
        error_count <= error_sum[16] ? '1 : error_sum[15:0];
        if (bits_checked < 32'hFFFF_FFF0)
          bits_checked <= bits_checked + 32'd16;
      end
    end
endmodule
