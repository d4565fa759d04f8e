// Receiver offset trim search, successive approximation from the trim MSB.
`timescale 1ns / 1ps

module wandqs_offset_cal #(parameter int SETTLE = 8, parameter int VOTES = 16, parameter int LANES = 1) (
  input  logic               clk, rst_n,
  input  logic               start,      // pulse: begin a search
  input  logic [LANES-1:0]   decision,   // synchronised decisions in cal mode, 1 = reads high
  output logic [5*LANES-1:0] trim,       // to rx_dq trim[4:0] of each lane; 16 is mid-scale
  output logic               busy, done,
  output logic [LANES-1:0]   fail
);

  localparam int COUNT_WIDTH = $clog2((SETTLE > VOTES ? SETTLE : VOTES) + 1);

  typedef enum logic [1:0] {IDLE, HOLD, VOTE} state_t;

  // SHARED SEARCH
  // Every lane starts together and votes for the same number of cycles, so one counter and one
  // trial bit serve the byte and only the votes and the trims are kept a lane.
  state_t                 state;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] count;
  logic [4:0]             trial_bit;

  assign trial_bit = 5'(1) << bit_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= 3'd4;
      count     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state     <= HOLD;
            bit_index <= 3'd4;
            count     <= '0;
            busy      <= 1'b1;
            done      <= 1'b0;
          end
        end

        HOLD: begin
          count <= count + 1'b1;
          if (int'(count) == SETTLE - 1) begin
            state <= VOTE;
            count <= '0;
          end
        end

        VOTE: begin
          count <= count + 1'b1;
          if (int'(count) == VOTES - 1) begin
            count <= '0;
            if (bit_index == 3'd0) begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              state     <= HOLD;
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // LANES
  logic [4:0] lane_trim [LANES];
  logic       lane_fail [LANES];

  always_comb
    for (int l = 0; l < LANES; l++) begin
      trim[5*l +: 5] = lane_trim[l];
      fail[l]        = lane_fail[l];
    end

  for (genvar lane = 0; lane < LANES; lane++) begin : lane_search
    logic [4:0]             found, found_next;
    logic [COUNT_WIDTH-1:0] ones;
    logic [COUNT_WIDTH:0]   ones_total;
    logic                   keep;

    assign ones_total = {1'b0, ones} + (COUNT_WIDTH + 1)'(decision[lane]);
    // a trial bit is kept while the receiver still reads low at it
    assign keep       = (2 * int'(ones_total)) < VOTES;
    assign found_next = keep ? (found | trial_bit) : found;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        found           <= 5'd0;
        ones            <= '0;
        lane_trim[lane] <= 5'd16;
        lane_fail[lane] <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              found           <= 5'd0;
              ones            <= '0;
              lane_trim[lane] <= 5'd16;
              lane_fail[lane] <= 1'b0;
            end

          HOLD:
            if (int'(count) == SETTLE - 1)
              ones <= '0;

          VOTE:
            if (int'(count) == VOTES - 1) begin
              found <= found_next;
              ones  <= '0;
              if (bit_index == 3'd0) begin
                lane_trim[lane] <= found_next;
                lane_fail[lane] <= (found_next == 5'd0) || (found_next == 5'd31);
              end else
                lane_trim[lane] <= found_next | (trial_bit >> 1);
            end else
              ones <= ones_total[COUNT_WIDTH-1:0];

          default: ;
        endcase
      end
    end
  end

endmodule
