// Pairs the deserialiser bytes of every bit into 16-bit words for the read FIFO.
`timescale 1ns / 1ps

module wandqs_widen #(parameter int BITS = 8) (
  input  logic                 clk_div_late,
  input  logic                 rst_n,          // strobe domain
  input  logic                 gate_open,      // asynchronous pulse at each gate opening
  input  logic                 request,        // word clock level: read or training reads
  input  logic                 cal_en,         // ck800 through the line
  input  logic                 rx_cal,         // receivers in calibration
  input  logic [8*BITS-1:0]    deser_q,        // bit b in [8b+7:8b], [8b] first in time
  output logic                 write,
  output logic [16*BITS-1:0]   word            // bit b in [16b+15:16b], [16b] first in time
);
  logic              half;                     // first byte of a word is held
  logic [8*BITS-1:0] first;
  logic              enable, enable_clear_n, half_clear_n;

  // WRITE ENABLE
  // The request is taken on the gate-open pulse, in the static preamble, so it holds over the
  // whole burst. Its single stage has from the gate opening to the first divided edge, more than
  // 5 ns, to resolve, because no second gate-open edge comes before the burst's writes. cal_en and
  // rx_cal clear it at once, since either clocks the strobe domain with no gate opening.
  assign enable_clear_n = rst_n & ~cal_en & ~rx_cal;

  wandqs_sync #(.WIDTH(1), .STAGES(1)) enable_sync (
    .clk(gate_open), .rst_n(enable_clear_n), .d(request), .q(enable)
  );

  // HALF-WORD
  // The half-word is cleared by the gate opening itself, because the divided strobe does not run
  // before the burst and a synchronous clear would need an edge that never comes.
  assign half_clear_n = rst_n & ~gate_open;

  always_ff @(posedge clk_div_late or negedge half_clear_n)
    if (!half_clear_n)
      half <= 1'b0;
    else
      half <= ~half;

  always_ff @(posedge clk_div_late)
    if (!half)
      first <= deser_q;

  // Write on the edge that completes the word.
  assign write = half & enable;

  always_comb
    for (int b = 0; b < BITS; b++)
      word[16*b +: 16] = {deser_q[8*b +: 8], first[8*b +: 8]};
endmodule
