// Receiver offset trim search, successive approximation from the trim MSB.
`timescale 1ns / 1ps

module wandqs_offset_cal #(parameter int SETTLE = 8, parameter int VOTES = 16) (
  input  logic       clk, rst_n,
  input  logic       start,      // pulse: begin a search
  input  logic       decision,   // synchronised receiver/slicer decision in cal mode, 1 = reads high
  output logic [4:0] trim,       // to rx_dq trim[4:0]; 16 is mid-scale
  output logic       busy, done, fail
);

  localparam int COUNT_WIDTH = $clog2((SETTLE > VOTES ? SETTLE : VOTES) + 1);

  typedef enum logic [1:0] {IDLE, HOLD, VOTE} state_t;

  state_t                 state;
  logic [2:0]             bit_index;
  logic [4:0]             found;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] ones;

  // VOTE BOOKKEEPING
  logic [COUNT_WIDTH:0] ones_total;
  logic                 keep;
  logic [4:0]           found_next;
  logic [4:0]           trial_bit;

  assign ones_total = {1'b0, ones} + (COUNT_WIDTH + 1)'(decision);
  // a trial bit is kept while the receiver still reads low at it
  assign keep       = (2 * int'(ones_total)) < VOTES;
  assign trial_bit  = 5'(1) << bit_index;
  assign found_next = keep ? (found | trial_bit) : found;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= 3'd4;
      found     <= 5'd0;
      count     <= '0;
      ones      <= '0;
      trim      <= 5'd16;
      busy      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state     <= HOLD;
            bit_index <= 3'd4;
            found     <= 5'd0;
            count     <= '0;
            ones      <= '0;
            trim      <= 5'd16;
            busy      <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
          end
        end

        HOLD: begin
          if (int'(count) == SETTLE - 1) begin
            state <= VOTE;
            count <= '0;
            ones  <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        VOTE: begin
          if (int'(count) == VOTES - 1) begin
            found <= found_next;
            count <= '0;
            ones  <= '0;
            if (bit_index == 3'd0) begin
              state <= IDLE;
              trim  <= found_next;
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= (found_next == 5'd0) || (found_next == 5'd31);
            end else begin
              state     <= HOLD;
              bit_index <= bit_index - 1'b1;
              trim      <= found_next | (trial_bit >> 1);
            end
          end else begin
            count <= count + 1'b1;
            ones  <= ones_total[COUNT_WIDTH-1:0];
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
