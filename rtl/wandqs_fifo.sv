// Dual-clock read FIFO from the delayed divided strobe to the word clock, with Gray pointers.
`timescale 1ns / 1ps

// Read handshake. read_valid marks each word for exactly one cycle, with the word on read_data in
// that cycle, and the next word may be marked in the very next cycle. Every marked word must be
// acknowledged by read in order, in the cycle it is marked or in any later one, and each
// acknowledgement frees the oldest marked entry. A consumer takes read_data while read_valid is
// high and may acknowledge from a register a cycle later at the full word rate. A read with no
// marked word left to acknowledge raises underflow.
module wandqs_fifo #(
  parameter int WIDTH       = 128,
  parameter int DEPTH_LOG2  = 3,
  parameter int SYNC_STAGES = 2
) (
  // write side, delayed divided strobe
  input  logic             write_clk,
  input  logic             write_rst_n,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,

  // read side, word clock
  input  logic             read_clk,
  input  logic             read_rst_n,
  input  logic             read,
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data,
  output logic             empty,          // every word seen written is acknowledged
  output logic             overflow,       // pulse in the read clock domain
  output logic             underflow       // pulse
);
  localparam int DEPTH = 1 << DEPTH_LOG2;
  localparam int P = DEPTH_LOG2 + 1;

  logic [WIDTH-1:0] memory [DEPTH];
  logic [DEPTH-1:0] write_select;                      // one-hot entry of the next write
  logic [P-1:0]     write_binary, write_gray;
  logic [P-1:0]     free_gray_synced;                  // in the write domain
  logic             full, overflow_toggle;
  logic [P-1:0]     write_gray_synced, written;        // in the read domain
  logic [P-1:0]     mark, free, free_gray;
  logic             marked, overflow_synced, overflow_previous;

  function automatic logic [P-1:0] to_gray(input logic [P-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [P-1:0] from_gray(input logic [P-1:0] value);
    logic [P-1:0] binary;
    binary[P-1] = value[P-1];
    for (int i = P - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  // WRITE SIDE
  wandqs_sync #(.WIDTH(P), .STAGES(SYNC_STAGES)) free_pointer_sync (
    .clk(write_clk), .rst_n(write_rst_n), .d(free_gray), .q(free_gray_synced)
  );

  assign full = write_gray == {~free_gray_synced[P-1:P-2], free_gray_synced[P-3:0]};

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_select    <= DEPTH'(1);
      write_binary    <= '0;
      write_gray      <= '0;
      overflow_toggle <= 1'b0;
    end else if (write && full)
      overflow_toggle <= ~overflow_toggle;
    else if (write) begin
      write_select <= {write_select[DEPTH-2:0], write_select[DEPTH-1]};
      write_binary <= write_binary + 1'b1;
      write_gray   <= to_gray(write_binary + 1'b1);
    end

  // memory
  always_ff @(posedge write_clk)
    for (int i = 0; i < DEPTH; i++)
      if (write && !full && write_select[i])
        memory[i] <= write_data;

  // READ SIDE
  wandqs_sync #(.WIDTH(P), .STAGES(SYNC_STAGES)) write_pointer_sync (
    .clk(read_clk), .rst_n(read_rst_n), .d(write_gray), .q(write_gray_synced)
  );

  wandqs_sync #(.WIDTH(1), .STAGES(SYNC_STAGES)) overflow_sync (
    .clk(read_clk), .rst_n(read_rst_n), .d(overflow_toggle), .q(overflow_synced)
  );

  assign written    = from_gray(write_gray_synced);
  assign read_valid = mark != written;
  assign read_data  = read_valid ? memory[mark[DEPTH_LOG2-1:0]] : '0;
  assign marked     = read_valid || mark != free;
  assign empty      = free == written;
  assign overflow   = overflow_synced ^ overflow_previous;

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      mark              <= '0;
      free              <= '0;
      free_gray         <= '0;
      overflow_previous <= 1'b0;
      underflow         <= 1'b0;
    end else begin
      overflow_previous <= overflow_synced;
      underflow         <= read && !marked;
      if (read_valid)
        mark <= mark + 1'b1;
      if (read && marked) begin
        free      <= free + 1'b1;
        free_gray <= to_gray(free + 1'b1);
      end
    end
endmodule
