// Dual-clock read FIFO from the delayed divided strobe to the word clock, with Gray pointers.
`timescale 1ns / 1ps

module wandqs_fifo #(parameter int WIDTH = 128, parameter int DEPTH_LOG2 = 2) (
  input  logic             rst_n,

  // write side, delayed divided strobe
  input  logic             write_clk,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,

  // read side, word clock
  input  logic             read_clk,
  input  logic             read,
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data,
  output logic             overflow,       // pulse in the read clock domain
  output logic             underflow       // pulse
);
  localparam int DEPTH = 1 << DEPTH_LOG2;
  localparam int P = DEPTH_LOG2 + 1;

  logic [WIDTH-1:0] memory [DEPTH];
  logic [P-1:0]     write_binary, write_gray, read_binary, read_gray;
  logic [P-1:0]     read_gray_sync1, read_gray_sync2;   // in the write domain
  logic [P-1:0]     write_gray_sync1, write_gray_sync2; // in the read domain
  logic             full, empty;
  logic             overflow_toggle;
  logic [2:0]       overflow_sync;

  function automatic logic [P-1:0] to_gray(input logic [P-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // WRITE SIDE
  assign full = write_gray == {~read_gray_sync2[P-1:P-2], read_gray_sync2[P-3:0]};

  always_ff @(posedge write_clk or negedge rst_n)
    if (!rst_n) begin
      write_binary    <= '0;
      write_gray      <= '0;
      read_gray_sync1 <= '0;
      read_gray_sync2 <= '0;
      overflow_toggle <= 1'b0;
      for (int i = 0; i < DEPTH; i++)
        memory[i] <= '0;
    end else begin
      read_gray_sync1 <= read_gray;
      read_gray_sync2 <= read_gray_sync1;
      if (write && full)
        overflow_toggle <= ~overflow_toggle;
      else if (write) begin
        memory[write_binary[DEPTH_LOG2-1:0]] <= write_data;
        write_binary <= write_binary + 1'b1;
        write_gray   <= to_gray(write_binary + 1'b1);
      end
    end

  // READ SIDE
  assign empty      = read_gray == write_gray_sync2;
  assign read_valid = ~empty;
  assign read_data  = empty ? '0 : memory[read_binary[DEPTH_LOG2-1:0]];

  always_ff @(posedge read_clk or negedge rst_n)
    if (!rst_n) begin
      read_binary      <= '0;
      read_gray        <= '0;
      write_gray_sync1 <= '0;
      write_gray_sync2 <= '0;
      overflow_sync    <= '0;
      underflow        <= 1'b0;
    end else begin
      write_gray_sync1 <= write_gray;
      write_gray_sync2 <= write_gray_sync1;
      overflow_sync    <= {overflow_sync[1:0], overflow_toggle};
      underflow        <= read && empty;
      if (read && !empty) begin
        read_binary <= read_binary + 1'b1;
        read_gray   <= to_gray(read_binary + 1'b1);
      end
    end

  assign overflow = overflow_sync[2] ^ overflow_sync[1];
endmodule
