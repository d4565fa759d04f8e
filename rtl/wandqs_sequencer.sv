// Training and recalibration sequencer of the byte.
`timescale 1ns / 1ps

module wandqs_sequencer #(
  parameter int BITS        = 8,
  parameter int WORDS       = 4,      // words a bit in a training read
  parameter int TRIM_SETTLE = 8,
  parameter int VOTES       = 16,
  parameter int AGREE       = 12,     // tracking steps only on this many equal decisions
  parameter int CODE_SETTLE = 2,
  parameter int VREF_SETTLE = 10,     // 100 ns for the VREF DAC
  parameter int GUARD       = 4,      // strobe stopped before training reads
  parameter int READ_WAIT   = 40,
  parameter int GATE_WAIT   = 8,
  parameter int GATE_OFFSET = 2,      // half cycles from the first preamble sample
  parameter int PROBE       = 3       // re-centre codes each side of an edge
) (
  input  logic                 clk, rst_n,

  // requests and settings
  input  logic                 start,
  input  logic                 window,
  input  logic [6:0]           step_enable,
  input  logic [11:0]          ui_ps,

  // synchronised decisions
  input  logic                 late,
  input  logic                 pre,

  // offset calibration
  output logic                 offset_start,
  input  logic [BITS-1:0]      offset_busy,
  input  logic [BITS-1:0]      offset_fail,

  // training reads
  output logic                 read_en,
  output logic                 capture,
  input  logic                 word_valid,
  output logic                 pop,
  output logic                 checker_restart,
  output logic                 first_word,
  output logic                 last_word,
  input  logic [BITS-1:0]      error_now,
  input  logic [BITS-1:0]      error_next,
  input  logic [BITS-1:0]      error_previous,

  // delay tables
  output logic [5:0]           line_index,
  input  logic [11:0]          line_ps,
  output logic [5:0]           skew_index,
  input  logic [11:0]          skew_ps,

  // trained codes
  output logic                 cal_en,
  output logic                 rx_cal,
  output logic                 sel_fall,
  output logic [5:0]           vcdl_code,
  output logic [7:0]           trim_base,
  output logic [7:0]           trim_fs,
  output logic [4:0]           gate_code,
  output logic [5:0]           vref_code,
  output logic [6*BITS-1:0]    skew_code,

  // status
  output logic                 busy,
  output logic                 trained,
  output logic                 window_busy,
  output logic [3:0]           step,
  output logic [3:0]           stop_step,  // step in which the last run failed
  output logic [6:0]           flag_set,   // range, cal, gate, centre, vref, read, step time-out
  output logic [12*BITS-1:0]   eye_width,
  output logic [8*BITS-1:0]    left_edge_code,
  output logic [8*BITS-1:0]    right_edge_code,
  output logic [31:0]          train_cycles,
  output logic [15:0]          window_count,
  output logic [5:0]           window_move,
  input  logic                 clear_stats
);
  // STEPS AND PHASES
  localparam logic [3:0] STEP_IDLE     = 4'd0;
  localparam logic [3:0] STEP_TRIM     = 4'd1;
  localparam logic [3:0] STEP_OFFSET   = 4'd2;
  localparam logic [3:0] STEP_GATE     = 4'd3;
  localparam logic [3:0] STEP_CENTRE   = 4'd4;
  localparam logic [3:0] STEP_VREF     = 4'd5;
  localparam logic [3:0] STEP_DESKEW   = 4'd6;
  localparam logic [3:0] STEP_CENTRE2  = 4'd7;
  localparam logic [3:0] STEP_TRACK    = 4'd8;
  localparam logic [3:0] STEP_RECENTRE = 4'd9;

  localparam int FLAG_RANGE  = 0;
  localparam int FLAG_CAL    = 1;
  localparam int FLAG_GATE   = 2;
  localparam int FLAG_CENTRE = 3;
  localparam int FLAG_VREF   = 4;
  localparam int FLAG_READ   = 5;
  localparam int FLAG_STEP   = 6;

  typedef enum logic [4:0] {
    IDLE, ADVANCE, ENTER, GUARD_WAIT, TRIM_WAIT, TRIM_VOTE, TRIM_DECIDE, OFFSET_RUN, SETTLE,
    READ_ISSUE, READ_COLLECT, READ_PRE, RECORD, PROBE_NEXT, EDGES, EDGE_LEFT, EDGE_RIGHT, NEAREST,
    SKEW_BASE, SKEW_TARGET, SKEW_SCAN, FINISH
  } phase_t;

  localparam int SHIFT = $clog2(2 * BITS);
  localparam logic signed [8:0] PROBE_CODE = 9'(PROBE);
  localparam int MID_CODE = 32;

  phase_t             phase;
  logic [3:0]         following;
  logic               training;         // a training run, not a window
  logic               failed;
  logic               edges_valid;
  logic [15:0]        count;
  logic [15:0]        step_cycles;
  logic [2:0]         bit_index;
  logic               anchor;           // 0: trim_base at code 63, 1: trim_fs at code 0
  logic [4:0]         ones;
  logic [2:0]         word_count;
  logic [BITS-1:0]    fail_now, fail_next, fail_previous;
  logic               previous_pre;
  logic [5:0]         sample_code, window_start_code;
  logic [6:0]         sweep;            // sweep code, or vref code

  // centring records, one a bit
  logic [BITS-1:0]    any_now, now_at_first, now_at_last, any_next, any_previous;
  logic [5:0]         first_now [BITS];
  logic [5:0]         last_now [BITS];
  logic [5:0]         first_next [BITS];
  logic [5:0]         last_previous [BITS];

  // edges as virtual codes: below 0 reads the next bit, above 63 the previous one
  logic signed [8:0]  left_edge [BITS];
  logic signed [8:0]  right_edge [BITS];
  logic signed [8:0]  probe, probe_last, new_edge [BITS];
  logic [BITS-1:0]    any_new;
  logic               probe_right;

  logic signed [15:0] left_ps;
  logic signed [15:0] centre_twice [BITS];
  logic signed [19:0] centre_sum;
  logic signed [15:0] mid_ps;       // the line's delay at its middle code
  logic [15:0]        best_diff;
  logic [5:0]         best_code;
  logic signed [15:0] skew_base [BITS];
  logic signed [15:0] skew_target [BITS];
  logic [15:0]        skew_diff [BITS];
  logic [5:0]         skew_best [BITS];
  logic [5:0]         vref_first, vref_last;
  logic               vref_any;

  // EDGE HELPERS
  function automatic logic signed [15:0] edge_adjust(input logic signed [8:0] code,
                                                    input logic [11:0] ui);
    if (code < 0)
      return -$signed({4'd0, ui});
    else if (code > 63)
      return $signed({4'd0, ui});
    else
      return '0;
  endfunction

  function automatic logic signed [8:0] clamp_edge(input logic signed [9:0] code);
    if (code < -64)
      return -9'sd64;
    else if (code > 127)
      return 9'sd127;
    else
      return code[8:0];
  endfunction

  function automatic logic [15:0] distance(input logic signed [15:0] a, input logic signed [15:0] b);
    logic signed [16:0] d;
    d = a - b;
    return (d < 0) ? 16'(-d) : 16'(d);
  endfunction

  function automatic logic [15:0] step_limit(input logic [3:0] s);
    case (s)
      STEP_TRIM:     return 16'd1200;
      STEP_OFFSET:   return 16'd800;
      STEP_GATE:     return 16'd1200;
      STEP_CENTRE:   return 16'd3000;
      STEP_VREF:     return 16'd3000;
      STEP_DESKEW:   return 16'd400;
      STEP_CENTRE2:  return 16'd3000;
      STEP_TRACK:    return 16'd400;
      STEP_RECENTRE: return 16'd3000;
      default:       return 16'hFFFF;
    endcase
  endfunction

  // NEXT STEP
  always_comb begin
    following = STEP_IDLE;
    if (step == STEP_TRACK) begin
      if (edges_valid)
        following = STEP_RECENTRE;
    end else if (step < STEP_TRACK)
      for (int s = 7; s >= 1; s--)
        if (4'(s) > step && step_enable[s - 1])
          following = 4'(s);
  end

  // PROBE RANGE
  logic signed [8:0] left_min, left_max, right_min, right_max;
  always_comb begin
    left_min = left_edge[0];
    left_max = left_edge[0];
    right_min = right_edge[0];
    right_max = right_edge[0];
    for (int b = 1; b < BITS; b++) begin
      if (left_edge[b] < left_min) left_min = left_edge[b];
      if (left_edge[b] > left_max) left_max = left_edge[b];
      if (right_edge[b] < right_min) right_min = right_edge[b];
      if (right_edge[b] > right_max) right_max = right_edge[b];
    end
  end

  // TABLE PORTS
  always_comb begin
    line_index = count[5:0];
    skew_index = count[5:0];
    if (phase == EDGE_LEFT)
      line_index = left_edge[bit_index][5:0];
    else if (phase == EDGE_RIGHT)
      line_index = right_edge[bit_index][5:0];
  end

  // READ FLAGS
  assign pop        = word_valid;
  assign first_word = word_count == 3'd0;
  assign last_word  = word_count == 3'(WORDS - 1);

  // OUTPUTS
  always_comb
    for (int b = 0; b < BITS; b++) begin
      left_edge_code[8*b +: 8]  = left_edge[b][7:0];
      right_edge_code[8*b +: 8] = right_edge[b][7:0];
    end

  assign window_busy = busy && !training;

  // DECISIONS OF THE CURRENT PHASE
  logic [7:0]         trim_value, trial;
  logic               trim_stuck;
  logic [6:0]         gate_chosen;
  logic [5:0]         vref_first_next, vref_last_next;
  logic               vref_any_next;
  logic [BITS-1:0]    probe_pass;
  logic               edge_missing;
  logic signed [15:0] right_ps, width_ps, target_ps;
  logic [15:0]        line_distance;
  logic [15:0]        skew_distance [BITS];
  logic [5:0]         move;

  // range trim: SAR keeps the trial bit while the line is late, tracking needs AGREE equal votes
  always_comb begin
    trial      = 8'd1 << bit_index;
    trim_value = anchor ? trim_fs : trim_base;
    trim_stuck = 1'b0;
    if (step == STEP_TRIM) begin
      if (!(ones > 5'(VOTES / 2)))
        trim_value = trim_value & ~trial;
      if (bit_index != 0)
        trim_value = trim_value | (trial >> 1);
    end else begin
      if (ones >= 5'(AGREE)) begin
        if (trim_value == 8'hFF) trim_stuck = 1'b1;
        else trim_value = trim_value + 1'b1;
      end else if (ones <= 5'(VOTES - AGREE)) begin
        if (trim_value == 8'h00) trim_stuck = 1'b1;
        else trim_value = trim_value - 1'b1;
      end
    end
  end

  assign gate_chosen = 7'(gate_code) - 7'd1 + 7'(GATE_OFFSET);

  always_comb begin
    vref_first_next = vref_first;
    vref_last_next  = vref_last;
    vref_any_next   = vref_any;
    if (fail_now == '0) begin
      if (!vref_any) vref_first_next = sweep[5:0];
      vref_last_next = sweep[5:0];
      vref_any_next  = 1'b1;
    end
  end

  // a probe counts for a bit only inside that bit's own window
  always_comb
    for (int b = 0; b < BITS; b++)
      probe_pass[b] = ((probe < 0) ? !fail_next[b] : (probe > 63) ? !fail_previous[b] : !fail_now[b])
                      && probe >= (probe_right ? right_edge[b] : left_edge[b]) - PROBE_CODE
                      && probe <= (probe_right ? right_edge[b] : left_edge[b]) + PROBE_CODE;

  // An end code that passes while no code passes on the shifted data puts the edge between that
  // end and the neighbouring bit's first code, so the end code itself is taken as the edge.
  always_comb begin
    edge_missing = 1'b0;
    for (int b = 0; b < BITS; b++)
      if (!any_now[b])
        edge_missing = 1'b1;
  end

  assign right_ps      = $signed({4'd0, line_ps}) + edge_adjust(right_edge[bit_index], ui_ps);
  assign width_ps      = right_ps - left_ps;
  assign target_ps     = 16'((centre_sum + 20'(BITS)) >>> SHIFT);
  assign line_distance = distance($signed({4'd0, line_ps}), target_ps);
  assign move          = (sample_code > window_start_code) ? sample_code - window_start_code
                                                           : window_start_code - sample_code;

  always_comb
    for (int b = 0; b < BITS; b++)
      skew_distance[b] = distance($signed({4'd0, skew_ps}), skew_target[b]);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      step            <= STEP_IDLE;
      stop_step       <= STEP_IDLE;
      training        <= 1'b0;
      failed          <= 1'b0;
      edges_valid     <= 1'b0;
      busy            <= 1'b0;
      trained         <= 1'b0;
      count           <= '0;
      step_cycles     <= '0;
      bit_index       <= '0;
      anchor          <= 1'b0;
      ones            <= '0;
      word_count      <= '0;
      fail_now        <= '0;
      fail_next       <= '0;
      fail_previous   <= '0;
      previous_pre    <= 1'b0;
      sample_code     <= 6'd32;
      window_start_code <= 6'd32;
      sweep           <= '0;
      offset_start    <= 1'b0;
      read_en         <= 1'b0;
      capture         <= 1'b0;
      checker_restart <= 1'b0;
      cal_en          <= 1'b0;
      rx_cal          <= 1'b0;
      sel_fall        <= 1'b0;
      vcdl_code       <= 6'd32;
      trim_base       <= 8'd128;
      trim_fs         <= 8'd128;
      gate_code       <= 5'd0;
      vref_code       <= 6'd30;
      skew_code       <= {BITS{6'd32}};
      flag_set        <= '0;
      eye_width       <= '0;
      train_cycles    <= '0;
      window_count    <= '0;
      window_move     <= '0;
      any_now         <= '0;
      now_at_first    <= '0;
      now_at_last     <= '0;
      any_next        <= '0;
      any_previous    <= '0;
      any_new         <= '0;
      probe           <= '0;
      probe_last      <= '0;
      probe_right     <= 1'b0;
      left_ps         <= '0;
      centre_sum      <= '0;
      mid_ps          <= '0;
      best_diff       <= '1;
      best_code       <= '0;
      vref_first      <= '0;
      vref_last       <= '0;
      vref_any        <= 1'b0;
      for (int b = 0; b < BITS; b++) begin
        first_now[b]     <= '0;
        last_now[b]      <= '0;
        first_next[b]    <= '0;
        last_previous[b] <= '0;
        left_edge[b]     <= '0;
        right_edge[b]    <= '0;
        new_edge[b]      <= '0;
        centre_twice[b]  <= '0;
        skew_base[b]     <= '0;
        skew_target[b]   <= '0;
        skew_diff[b]     <= '1;
        skew_best[b]     <= '0;
      end
    end else begin
      flag_set        <= '0;
      offset_start    <= 1'b0;
      checker_restart <= 1'b0;
      if (clear_stats)
        window_move <= '0;
      if (busy && training)
        train_cycles <= train_cycles + 1'b1;

      case (phase)
        IDLE:
          if (start) begin
            busy         <= 1'b1;
            training     <= 1'b1;
            trained      <= 1'b0;
            failed       <= 1'b0;
            edges_valid  <= 1'b0;
            train_cycles <= '0;
            step         <= STEP_IDLE;
            phase        <= ADVANCE;
          end else if (window) begin
            busy              <= 1'b1;
            training          <= 1'b0;
            failed            <= 1'b0;
            window_start_code <= sample_code;
            step              <= STEP_TRACK;
            step_cycles       <= '0;
            phase             <= ENTER;
          end

        ADVANCE: begin
          step_cycles <= '0;
          if (following == STEP_IDLE)
            phase <= FINISH;
          else begin
            step  <= following;
            phase <= ENTER;
          end
        end

        ENTER: begin
          count <= '0;
          case (step)
            STEP_TRIM, STEP_TRACK: begin
              cal_en    <= 1'b1;
              rx_cal    <= 1'b0;
              capture   <= 1'b0;
              anchor    <= 1'b0;
              sel_fall  <= 1'b0;
              vcdl_code <= 6'd63;
              bit_index <= 3'd7;
              if (step == STEP_TRIM)
                trim_base <= 8'h80;
              phase <= TRIM_WAIT;
            end
            STEP_OFFSET: begin
              cal_en       <= 1'b1;
              rx_cal       <= 1'b1;
              capture      <= 1'b0;
              offset_start <= 1'b1;
              phase        <= OFFSET_RUN;
            end
            STEP_DESKEW:
              phase <= SKEW_BASE;
            default:
              if (cal_en || !capture) begin
                cal_en  <= 1'b0;
                rx_cal  <= 1'b0;
                phase   <= GUARD_WAIT;
              end else begin
                case (step)
                  STEP_GATE: begin
                    gate_code    <= '0;
                    previous_pre <= 1'b0;
                  end
                  STEP_VREF: begin
                    sweep     <= '0;
                    vref_code <= '0;
                    vref_any  <= 1'b0;
                  end
                  STEP_RECENTRE: begin
                    probe       <= clamp_edge(10'(left_min) - 10'(PROBE_CODE));
                    probe_last  <= clamp_edge(10'(left_max) + 10'(PROBE_CODE));
                    probe_right <= 1'b0;
                    vcdl_code   <= 6'(left_min - PROBE_CODE);
                    any_new     <= '0;
                  end
                  default: begin
                    sweep        <= '0;
                    vcdl_code    <= '0;
                    any_now      <= '0;
                    now_at_first <= '0;
                    now_at_last  <= '0;
                    any_next     <= '0;
                    any_previous <= '0;
                  end
                endcase
                phase <= SETTLE;
              end
          endcase
        end

        GUARD_WAIT: begin
          count <= count + 1'b1;
          if (count == 16'(GUARD - 1)) begin
            capture <= 1'b1;
            phase   <= ENTER;
          end
        end

        // RANGE TRIM AND TRACKING
        TRIM_WAIT: begin
          count <= count + 1'b1;
          if (count == 16'(TRIM_SETTLE - 1)) begin
            count <= '0;
            ones  <= '0;
            phase <= TRIM_VOTE;
          end
        end

        TRIM_VOTE: begin
          count <= count + 1'b1;
          ones  <= ones + late;
          if (count == 16'(VOTES - 1))
            phase <= TRIM_DECIDE;
        end

        TRIM_DECIDE: begin
          count <= '0;
          if (trim_stuck)
            flag_set[FLAG_RANGE] <= 1'b1;
          if (anchor) trim_fs <= trim_value;
          else        trim_base <= trim_value;

          if (step == STEP_TRIM && bit_index != 0) begin
            bit_index <= bit_index - 1'b1;
            phase     <= TRIM_WAIT;
          end else if (step == STEP_TRIM && (trim_value == 8'h00 || trim_value == 8'hFF)) begin
            // the search ended at an end of its trim without a flip
            flag_set[FLAG_RANGE] <= 1'b1;
            failed <= 1'b1;
            phase  <= FINISH;
          end else if (!anchor) begin
            anchor    <= 1'b1;
            bit_index <= 3'd7;
            sel_fall  <= 1'b1;
            vcdl_code <= 6'd0;
            if (step == STEP_TRIM)
              trim_fs <= 8'h80;
            phase <= TRIM_WAIT;
          end else begin
            sel_fall  <= 1'b0;
            vcdl_code <= sample_code;
            phase     <= ADVANCE;
          end
        end

        // OFFSET CALIBRATION
        OFFSET_RUN: begin
          count <= count + 1'b1;
          if (count > 16'd2 && offset_busy == '0) begin
            if (|offset_fail) begin
              flag_set[FLAG_CAL] <= 1'b1;
              failed <= 1'b1;
              phase  <= FINISH;
            end else
              phase <= ADVANCE;
          end
        end

        // TRAINING READ
        SETTLE: begin
          count <= count + 1'b1;
          if (count >= 16'((step == STEP_VREF) ? VREF_SETTLE - 1 : CODE_SETTLE - 1)) begin
            count           <= '0;
            word_count      <= '0;
            fail_now        <= '0;
            fail_next       <= '0;
            fail_previous   <= '0;
            read_en         <= 1'b1;
            checker_restart <= 1'b1;
            phase           <= READ_ISSUE;
          end
        end

        READ_ISSUE, READ_COLLECT: begin
          count <= count + 1'b1;
          if (phase == READ_ISSUE && count == 16'((step == STEP_GATE) ? 0 : WORDS - 1)) begin
            read_en <= 1'b0;
            count   <= '0;
            if (step == STEP_GATE) phase <= READ_PRE;
            else                   phase <= READ_COLLECT;
          end
          if (word_valid && step != STEP_GATE) begin
            fail_now      <= fail_now | error_now;
            fail_next     <= fail_next | error_next;
            fail_previous <= fail_previous | error_previous;
            word_count    <= word_count + 1'b1;
            if (word_count == 3'(WORDS - 1))
              phase <= RECORD;
          end else if (phase == READ_COLLECT && count == 16'(READ_WAIT)) begin
            flag_set[FLAG_READ] <= 1'b1;
            failed <= 1'b1;
            phase  <= FINISH;
          end
        end

        READ_PRE: begin
          count <= count + 1'b1;
          if (count == 16'(GATE_WAIT))
            phase <= RECORD;
        end

        RECORD: begin
          count <= '0;
          case (step)
            STEP_GATE:
              if (pre && previous_pre) begin
                gate_code <= (gate_chosen > 7'd31) ? 5'd31 : gate_chosen[4:0];
                phase <= ADVANCE;
              end else if (gate_code == 5'd31) begin
                flag_set[FLAG_GATE] <= 1'b1;
                failed <= 1'b1;
                phase  <= FINISH;
              end else begin
                previous_pre <= pre;
                gate_code    <= gate_code + 1'b1;
                phase        <= SETTLE;
              end

            STEP_VREF: begin
              vref_first <= vref_first_next;
              vref_last  <= vref_last_next;
              vref_any   <= vref_any_next;
              if (sweep == 7'd63) begin
                if (!vref_any_next) begin
                  flag_set[FLAG_VREF] <= 1'b1;
                  failed <= 1'b1;
                  phase  <= FINISH;
                end else begin
                  vref_code <= 6'((7'(vref_first_next) + 7'(vref_last_next) + 7'd1) >> 1);
                  phase     <= ADVANCE;
                end
              end else begin
                sweep     <= sweep + 1'b1;
                vref_code <= vref_code + 1'b1;
                phase     <= SETTLE;
              end
            end

            STEP_RECENTRE: begin
              for (int b = 0; b < BITS; b++) begin
                if (probe_pass[b]) begin
                  if (!any_new[b] || probe_right)
                    new_edge[b] <= probe;
                  any_new[b] <= 1'b1;
                end
              end
              phase <= PROBE_NEXT;
            end

            default: begin
              for (int b = 0; b < BITS; b++) begin
                if (!fail_now[b]) begin
                  if (!any_now[b]) first_now[b] <= sweep[5:0];
                  last_now[b] <= sweep[5:0];
                  any_now[b]  <= 1'b1;
                  if (sweep == 7'd0)  now_at_first[b] <= 1'b1;
                  if (sweep == 7'd63) now_at_last[b] <= 1'b1;
                end
                if (!fail_next[b] && !any_next[b]) begin
                  first_next[b] <= sweep[5:0];
                  any_next[b]   <= 1'b1;
                end
                if (!fail_previous[b]) begin
                  last_previous[b] <= sweep[5:0];
                  any_previous[b]  <= 1'b1;
                end
              end
              if (sweep == 7'd63)
                phase <= EDGES;
              else begin
                sweep     <= sweep + 1'b1;
                vcdl_code <= vcdl_code + 1'b1;
                phase     <= SETTLE;
              end
            end
          endcase
        end

        PROBE_NEXT:
          if (probe < probe_last) begin
            probe     <= probe + 1'b1;
            vcdl_code <= 6'(probe + 1'b1);
            phase     <= SETTLE;
          end else if (!probe_right) begin
            // an edge that left its window moves by the window only
            for (int b = 0; b < BITS; b++)
              left_edge[b] <= any_new[b] ? new_edge[b] : clamp_edge(10'(left_edge[b]) + 10'(PROBE_CODE));
            any_new     <= '0;
            probe_right <= 1'b1;
            probe       <= clamp_edge(10'(right_min) - 10'(PROBE_CODE));
            probe_last  <= clamp_edge(10'(right_max) + 10'(PROBE_CODE));
            vcdl_code   <= 6'(right_min - PROBE_CODE);
            phase       <= SETTLE;
          end else begin
            for (int b = 0; b < BITS; b++)
              right_edge[b] <= any_new[b] ? new_edge[b] : clamp_edge(10'(right_edge[b]) - 10'(PROBE_CODE));
            bit_index  <= '0;
            centre_sum <= '0;
            phase      <= EDGE_LEFT;
          end

        // CENTRING
        EDGES: begin
          for (int b = 0; b < BITS; b++) begin
            if (now_at_first[b] && any_next[b]) begin
              left_edge[b] <= $signed({3'b0, first_next[b]}) - 9'sd64;
            end else
              left_edge[b] <= $signed({3'b0, first_now[b]});
            if (now_at_last[b] && any_previous[b]) begin
              right_edge[b] <= $signed({3'b0, last_previous[b]}) + 9'sd64;
            end else
              right_edge[b] <= $signed({3'b0, last_now[b]});
          end
          bit_index  <= '0;
          centre_sum <= '0;
          if (edge_missing) begin
            flag_set[FLAG_CENTRE] <= 1'b1;
            failed <= 1'b1;
            phase  <= FINISH;
          end else
            phase <= EDGE_LEFT;
        end

        EDGE_LEFT: begin
          left_ps <= $signed({4'd0, line_ps}) + edge_adjust(left_edge[bit_index], ui_ps);
          phase   <= EDGE_RIGHT;
        end

        EDGE_RIGHT: begin
          eye_width[12*bit_index +: 12] <= (width_ps < 0) ? 12'd0 : (width_ps > 4095) ? 12'd4095 : width_ps[11:0];
          centre_twice[bit_index] <= left_ps + right_ps;
          centre_sum <= centre_sum + 20'(left_ps) + 20'(right_ps);
          bit_index  <= bit_index + 1'b1;
          if (bit_index == 3'(BITS - 1)) begin
            count     <= '0;
            best_diff <= '1;
            phase     <= NEAREST;
          end else
            phase <= EDGE_LEFT;
        end

        NEAREST: begin
          count <= count + 1'b1;
          if (line_distance < best_diff) begin
            best_diff <= line_distance;
            best_code <= count[5:0];
          end
          if (count == 16'd63) begin
            sample_code <= (line_distance < best_diff) ? 6'd63 : best_code;
            vcdl_code   <= (line_distance < best_diff) ? 6'd63 : best_code;
            edges_valid <= 1'b1;
            phase       <= ADVANCE;
          end
        end

        // DESKEW
        SKEW_BASE: begin
          count <= count + 1'b1;
          for (int b = 0; b < BITS; b++)
            if (skew_code[6*b +: 6] == count[5:0])
              skew_base[b] <= $signed({4'd0, skew_ps});
          if (count == 16'(MID_CODE))
            mid_ps <= $signed({4'd0, line_ps});
          if (count == 16'd63)
            phase <= SKEW_TARGET;
        end

        SKEW_TARGET: begin
          // Each bit's eye centre moves to the line's middle code: a bit whose centre is early gets
          // more delay. The byte's common offset between data and strobe goes into the deskew, so
          // the second centring leaves the line near mid-range, with room for tracking both ways.
          for (int b = 0; b < BITS; b++) begin
            skew_target[b] <= skew_base[b] + mid_ps - (centre_twice[b] >>> 1);
            skew_diff[b]   <= '1;
          end
          count <= '0;
          phase <= SKEW_SCAN;
        end

        SKEW_SCAN: begin
          count <= count + 1'b1;
          for (int b = 0; b < BITS; b++) begin
            if (skew_distance[b] < skew_diff[b]) begin
              skew_diff[b] <= skew_distance[b];
              skew_best[b] <= count[5:0];
              if (count == 16'd63)
                skew_code[6*b +: 6] <= 6'd63;
            end else if (count == 16'd63)
              skew_code[6*b +: 6] <= skew_best[b];
          end
          if (count == 16'd63)
            phase <= ADVANCE;
        end

        FINISH: begin
          busy      <= 1'b0;
          cal_en    <= 1'b0;
          rx_cal    <= 1'b0;
          sel_fall  <= 1'b0;
          read_en   <= 1'b0;
          capture   <= 1'b0;
          vcdl_code <= sample_code;
          step      <= STEP_IDLE;
          phase     <= IDLE;
          stop_step <= failed ? step : STEP_IDLE;
          if (training)
            trained <= !failed;
          else begin
            window_count <= window_count + 1'b1;
            if (move > window_move)
              window_move <= move;
          end
        end

        default:
          phase <= IDLE;
      endcase

      // A step that overruns its cycle budget ends the run, so no step can hang.
      if (busy && phase != IDLE && phase != FINISH && phase != ADVANCE) begin
        step_cycles <= step_cycles + 1'b1;
        if (step_cycles >= step_limit(step)) begin
          flag_set[FLAG_STEP] <= 1'b1;
          failed <= 1'b1;
          phase  <= FINISH;
        end
      end
    end
endmodule
