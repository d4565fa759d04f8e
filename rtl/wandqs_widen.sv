// Pairs the deserialiser bytes of every bit into 16-bit words for the read FIFO.
`timescale 1ns / 1ps

module wandqs_widen #(parameter int BITS = 8) (
  input  logic                 clk_div_late, rst_n,
  input  logic                 gate_open,      // asynchronous pulse at each gate opening
  input  logic                 enable,         // read or training reads, never range trim
  input  logic [8*BITS-1:0]    deser_q,        // bit b in [8b+7:8b], [8b] first in time
  output logic                 write,
  output logic [16*BITS-1:0]   word            // bit b in [16b+15:16b], [16b] first in time
);
  logic              half;                     // first byte of a word is held
  logic [8*BITS-1:0] first;
  logic              clear_n;

  // The half-word is cleared by the gate opening itself, because the divided strobe does not run
  // before the burst and a synchronous clear would need an edge that never comes.
  assign clear_n = rst_n & ~gate_open;

  always_ff @(posedge clk_div_late or negedge clear_n)
    if (!clear_n)
      half <= 1'b0;
    else
      half <= ~half;

  always_ff @(posedge clk_div_late or negedge rst_n)
    if (!rst_n)
      first <= '0;
    else if (!half)
      first <= deser_q;

  // Write on the edge that completes the word. The enable is a quasi-static level from the word
  // clock domain that only changes while the strobe is stopped or while writes are off.
  assign write = half & enable;

  always_comb
    for (int b = 0; b < BITS; b++)
      word[16*b +: 16] = {deser_q[8*b +: 8], first[8*b +: 8]};
endmodule
