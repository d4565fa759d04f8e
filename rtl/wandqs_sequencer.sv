// Training and recalibration sequencer of the byte.
`timescale 1ns / 1ps

module wandqs_sequencer #(
  parameter int BITS        = 8,
  // Eight words carry 128 bits of every bit's PRBS7, a whole period, so each training read sees
  // the pattern's longest runs of ones (7) and zeros (6) on every bit. Four words missed them on
  // four of the eight seeds.
  parameter int WORDS       = 8,      // words a bit in a training read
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

  // clk_o check: the probe comes back as the echo only through clock edges of clk_o
  output logic                 clock_probe,
  input  logic                 clock_echo,

  // offset calibration
  output logic                 offset_start,
  input  logic                 offset_busy,      // one search serves every receiver
  input  logic [BITS-1:0]      offset_fail,

  // training reads, errors valid the cycle after the pop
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

  // delay tables, each entry valid the cycle after its index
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
  output logic [9:0]           flag_set,   // see FLAG_*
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

  localparam int FLAG_RANGE     = 0;
  localparam int FLAG_CAL       = 1;
  localparam int FLAG_GATE      = 2;
  localparam int FLAG_CENTRE    = 3;
  localparam int FLAG_VREF      = 4;
  localparam int FLAG_READ      = 5;
  localparam int FLAG_STEP      = 6;
  localparam int FLAG_SATURATED = 7;  // deskew at an end code with its target beyond it
  localparam int FLAG_LOST      = 8;  // re-centre found no passing probe on either side of a bit
  localparam int FLAG_CLIPPED   = 9;  // VREF window reaches code 0 or 63

  typedef enum logic [4:0] {
    IDLE, ADVANCE, ENTER, GUARD_WAIT, TRIM_WAIT, TRIM_VOTE, TRIM_DECIDE, OFFSET_RUN, SETTLE,
    READ_ISSUE, READ_COLLECT, READ_PRE, RECORD, SWEEP_RECORD, PROBE_RECORD, PROBE_NEXT, EDGES,
    EDGE_PASS, NEAREST_TARGET, NEAREST, SKEW_MID, SKEW_TARGET, SKEW_SCAN, FINISH
  } phase_t;

  // edge passes: after a sweep, after the left probes, after the right probes, in the deskew
  localparam logic [1:0] PASS_SWEEP  = 2'd0;
  localparam logic [1:0] PASS_LEFT   = 2'd1;
  localparam logic [1:0] PASS_RIGHT  = 2'd2;
  localparam logic [1:0] PASS_DESKEW = 2'd3;

  localparam int SHIFT = $clog2(2 * BITS);
  localparam logic signed [9:0] PROBE_GAP = 10'(PROBE);
  localparam logic [5:0] MID_CODE = 6'd32;

  phase_t             phase;
  logic [3:0]         following;
  logic               training;         // a training run, not a window
  logic               failed;
  logic               edges_valid;
  logic [6:0]         count;
  logic [11:0]        step_cycles;
  logic               step_over;        // step_cycles past the step's limit, a cycle late
  logic [2:0]         bit_index;
  logic [BITS-1:0]    bit_select;       // bit_index one-hot, for the writes of a pass
  logic [BITS-1:0]    record_select;    // the bit a record writes, one-hot
  logic               anchor;           // 0: trim_base at code 63, 1: trim_fs at code 0
  logic [4:0]         ones;
  logic               clock_stopped;    // the probe did not come back within the trial's votes
  logic [3:0]         word_count;       // words popped in this read
  logic               owing;            // words of this read still to pop
  logic               checking;         // errors of a popped data word this cycle
  logic               last_checking;
  logic [BITS-1:0]    fail_now, fail_next, fail_previous;
  logic               previous_pre;
  logic [5:0]         sample_code, window_start_code;
  logic [6:0]         sweep;            // sweep code, or vref code

  // centring records, one a bit
  logic [BITS-1:0]    any_now, now_at_first, any_next, any_previous;
  logic [5:0]         last_previous [BITS];

  // edges as virtual codes: below 0 reads the next bit, above 63 the previous one
  logic signed [7:0]  left_edge [BITS];
  logic signed [7:0]  right_edge [BITS];
  logic signed [7:0]  left_min, left_max, right_min, right_max;
  logic signed [7:0]  probe, probe_last;
  logic signed [2:0]  new_offset [BITS]; // a new edge from its old one, inside the probe window
  logic [BITS-1:0]    any_new, left_found;
  logic               probe_right;

  // one bit's records, taken one bit a cycle
  logic signed [7:0]  selected_left, selected_right;
  logic signed [2:0]  low_step, high_step;  // an edge's move in a pass: the window, or its offset
  logic               selected_found, selected_now, selected_next, selected_previous;
  logic               selected_any_now, selected_at_first, selected_any_next, selected_any_previous;
  logic [5:0]         selected_last_previous;
  logic               probe_hit;
  logic signed [2:0]  probe_offset;

  // edge pass
  logic [1:0]         pass_mode;
  logic [2:0]         pass_stage;
  logic               width_due;        // the eye width is written in this cycle
  logic [1:0]         issued_side, entry_side;  // an edge before or after the sweep, with its index
  logic signed [13:0] left_ps, right_ps;
  logic signed [14:0] centre_now;
  logic signed [17:0] centre_sum;

  // nearest-delay scan of a table, shared by the line and the deskew
  logic               scan_skew;
  logic signed [14:0] target_ps;
  logic [2:0]         scan_valid;
  logic [5:0]         scan_code [3];
  logic signed [14:0] scan_difference;
  logic [13:0]        scan_distance;
  logic               scan_end;
  logic [13:0]        best_diff;
  logic [5:0]         best_code;
  logic               below_first, above_last;

  // deskew and VREF
  logic signed [12:0] mid_ps;           // the line's delay at its middle code
  logic signed [14:0] skew_offset;
  logic [5:0]         vref_first, vref_last;
  logic               vref_any;

  // EDGE HELPERS
  function automatic logic [1:0] edge_side(input logic signed [7:0] code);
    return {code < 0, code > 63};
  endfunction

  function automatic logic signed [7:0] clamp_edge(input logic signed [9:0] code);
    if (code < -64)
      return -8'sd64;
    else if (code > 127)
      return 8'sd127;
    else
      return code[7:0];
  endfunction

  function automatic logic [11:0] step_limit(input logic [3:0] s);
    case (s)
      STEP_TRIM:     return 12'd1200;
      STEP_OFFSET:   return 12'd800;
      STEP_GATE:     return 12'd1200;
      STEP_CENTRE:   return 12'd3000;
      STEP_VREF:     return 12'd3000;
      STEP_DESKEW:   return 12'd1200;
      STEP_CENTRE2:  return 12'd3000;
      STEP_TRACK:    return 12'd400;
      STEP_RECENTRE: return 12'd3000;
      default:       return 12'hFFF;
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

  // READ FLAGS
  assign pop        = word_valid && owing;
  assign first_word = word_count == 4'd0;
  assign last_word  = word_count == 4'(WORDS - 1);

  // OUTPUTS
  always_comb
    for (int b = 0; b < BITS; b++) begin
      left_edge_code[8*b +: 8]  = left_edge[b];
      right_edge_code[8*b +: 8] = right_edge[b];
    end

  assign window_busy = busy && !training;

  // DECISIONS OF THE CURRENT PHASE
  logic [7:0]         trim_value, trial;
  logic               trim_stuck;
  logic [6:0]         gate_chosen;
  logic [5:0]         vref_first_next, vref_last_next;
  logic               vref_any_next;
  logic [2:0]         select_index;
  logic               edge_missing;
  logic               at_first;
  logic signed [7:0]  sweep_left, sweep_right;
  logic signed [7:0]  low_base, high_base, low_edge, high_edge, left_final, right_final;
  logic signed [9:0]  low_sum, high_sum;
  logic signed [7:0]  probe_edge;
  logic               probe_fail;
  logic signed [9:0]  probe_gap;
  logic               probe_pass;
  logic [13:0]        edge_operand;
  logic signed [13:0] edge_ps;
  logic signed [14:0] width_ps;
  logic [11:0]        scan_entry;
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

  assign clock_stopped = clock_echo != clock_probe;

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

  // Records and probes take one bit a cycle: the bit's records are selected in one cycle and
  // written back in the next.
  assign select_index = (phase == EDGE_PASS) ? bit_index : count[2:0];

  // The edges follow the sweep: first and last passing codes, or the shifted data's. A left edge
  // found at code 0 moves before the sweep to the first code that passes on the next bit.
  always_comb begin
    at_first    = selected_at_first || (sweep == 7'd0 && !selected_now);
    sweep_left  = selected_left;
    sweep_right = selected_right;
    if (!selected_now) begin
      if (!selected_any_now)
        sweep_left = $signed({2'b0, sweep[5:0]});
      sweep_right = $signed({2'b0, sweep[5:0]});
    end
    if (at_first && !selected_next && !selected_any_next)
      sweep_left = $signed({2'b0, sweep[5:0]}) - 8'sd64;
    if (sweep == 7'd63 && !selected_now && (selected_any_previous || !selected_previous))
      sweep_right = $signed({2'b0, selected_previous ? selected_last_previous : 6'd63}) + 8'sd64;
  end

  // An end code that passes while no code passes on the shifted data puts the edge between that
  // end and the neighbouring bit's first code, so the end code itself is taken as the edge.
  always_comb begin
    edge_missing = 1'b0;
    for (int b = 0; b < BITS; b++)
      if (!any_now[b])
        edge_missing = 1'b1;
  end

  // probe window ends: the left edges' window first, the right edges' after the left pass
  assign low_base    = (pass_mode == PASS_LEFT) ? right_min : left_min;
  assign high_base   = (pass_mode == PASS_LEFT) ? right_max : left_max;
  assign low_sum     = 10'(low_base) - 10'(PROBE);
  assign high_sum    = 10'(high_base) + 10'(PROBE);
  assign low_edge    = clamp_edge(low_sum);
  assign high_edge   = clamp_edge(high_sum);

  // a probe's edge, or an edge that left its window, which moves by the window only
  assign left_final  = clamp_edge(10'(selected_left) + 10'(high_step));
  assign right_final = clamp_edge(10'(selected_right) + 10'(low_step));

  // a probe counts for a bit only inside that bit's own window
  assign probe_edge = probe_right ? selected_right : selected_left;
  assign probe_fail = (probe < 0) ? selected_next : (probe > 63) ? selected_previous : selected_now;
  assign probe_gap  = 10'(probe) - 10'(probe_edge);
  assign probe_pass = !probe_fail && probe_gap >= -PROBE_GAP && probe_gap <= PROBE_GAP;

  // Edge delays come through the line table. An edge before the sweep reads the next bit, a UI
  // earlier than its code, and one after the sweep the previous bit, a UI later.
  assign edge_operand = (entry_side != 2'b00) ? {2'd0, ui_ps} : '0;
  assign edge_ps      = $signed({2'd0, line_ps}) + $signed(edge_operand ^ {14{entry_side[1]}})
                        + 14'(entry_side[1]);
  assign width_ps     = 15'(right_ps) - 15'(left_ps);

  assign scan_entry = scan_skew ? skew_ps : line_ps;
  assign move       = (sample_code > window_start_code) ? sample_code - window_start_code
                                                        : window_start_code - sample_code;

  // DATA, NO RESET
  // These flops are each written before they are read, so they go without a reset.
  always_ff @(posedge clk) begin
    // nearest-delay scan: difference, distance, then the best so far
    scan_difference <= $signed({3'd0, scan_entry}) - target_ps;
    scan_code[0]    <= scan_skew ? skew_index : line_index;
    scan_code[1]    <= scan_code[0];
    scan_code[2]    <= scan_code[1];
    scan_distance   <= scan_difference[14] ? 14'(-scan_difference) : scan_difference[13:0];
    if (scan_valid[1] && scan_code[1] == 6'd0)
      below_first <= !scan_difference[14] && scan_difference != '0;
    if (scan_valid[1] && scan_code[1] == 6'd63)
      above_last <= scan_difference[14];
    if (scan_valid[2] && scan_distance < best_diff) begin
      best_diff <= scan_distance;
      best_code <= scan_code[2];
    end

    if (phase == SWEEP_RECORD || phase == PROBE_RECORD
        || (phase == EDGE_PASS && pass_stage == 3'd0)) begin
      selected_left          <= left_edge[select_index];
      selected_right         <= right_edge[select_index];
      selected_found         <= any_new[select_index];
      selected_now           <= fail_now[select_index];
      selected_next          <= fail_next[select_index];
      selected_previous      <= fail_previous[select_index];
      selected_any_now       <= any_now[select_index];
      selected_at_first      <= now_at_first[select_index];
      selected_any_next      <= any_next[select_index];
      selected_any_previous  <= any_previous[select_index];
      selected_last_previous <= last_previous[select_index];
    end

    low_step  <= -3'(PROBE);
    high_step <= 3'(PROBE);
    if (phase == EDGE_PASS && pass_stage == 3'd0 && any_new[bit_index]) begin
      low_step  <= new_offset[bit_index];
      high_step <= new_offset[bit_index];
    end

    case (phase)
      SWEEP_RECORD:
        for (int b = 0; b < BITS; b++)
          if (record_select[b] && count != 7'd0 && !selected_previous)
            last_previous[b] <= sweep[5:0];

      PROBE_RECORD: begin
        probe_hit    <= probe_pass;
        probe_offset <= probe_gap[2:0];
        for (int b = 0; b < BITS; b++)
          if (record_select[b] && count >= 7'd2 && probe_hit && (!any_new[b] || probe_right))
            new_offset[b] <= probe_offset;
      end

      EDGE_PASS:
        case (pass_stage)
          3'd1:
            if (pass_mode == PASS_LEFT)
              selected_left <= left_final;
            else if (pass_mode == PASS_RIGHT)
              selected_right <= right_final;
          3'd2: begin
            if (pass_mode == PASS_SWEEP || pass_mode == PASS_LEFT) begin
              if (bit_index == 0 || selected_left < left_min) left_min <= selected_left;
              if (bit_index == 0 || selected_left > left_max) left_max <= selected_left;
            end
            if (pass_mode == PASS_SWEEP || pass_mode == PASS_RIGHT) begin
              if (bit_index == 0 || selected_right < right_min) right_min <= selected_right;
              if (bit_index == 0 || selected_right > right_max) right_max <= selected_right;
            end
          end
          3'd4: left_ps <= edge_ps;
          3'd5: right_ps <= edge_ps;
          3'd6: centre_now <= 15'(left_ps) + 15'(right_ps);
          3'd7:
            if (pass_mode == PASS_DESKEW)
              skew_offset <= 15'(mid_ps) - (centre_now >>> 1);
            else if (bit_index == 0)
              centre_sum <= 18'(centre_now);
            else
              centre_sum <= centre_sum + 18'(centre_now);
          default: ;
        endcase

      NEAREST_TARGET: begin
        scan_skew <= 1'b0;
        target_ps <= 15'((centre_sum + $signed(18'(BITS))) >>> SHIFT);
        best_diff <= '1;
      end

      SKEW_MID:
        mid_ps <= $signed({1'b0, line_ps});

      // Each bit's eye centre moves to the line's middle code: a bit whose centre is early gets
      // more delay. The byte's common offset between data and strobe goes into the deskew, so
      // the second centring leaves the line near mid-range, with room for tracking both ways.
      SKEW_TARGET: begin
        scan_skew <= 1'b1;
        target_ps <= $signed({3'd0, skew_ps}) + skew_offset;
        best_diff <= '1;
      end

      default: ;
    endcase
  end

  // TABLE INDICES
  always_ff @(posedge clk) begin
    entry_side <= issued_side;
    case (phase)
      EDGE_PASS:
        if (pass_stage == 3'd2) begin
          line_index  <= selected_left[5:0];
          issued_side <= edge_side(selected_left);
        end else if (pass_stage == 3'd3) begin
          line_index  <= selected_right[5:0];
          issued_side <= edge_side(selected_right);
        end else if (pass_stage == 3'd7)
          skew_index <= skew_code[6*bit_index +: 6];
      NEAREST_TARGET:
        line_index <= '0;
      NEAREST:
        line_index <= 6'(count + 1'b1);
      SKEW_TARGET:
        skew_index <= '0;
      SKEW_SCAN:
        skew_index <= 6'(count + 1'b1);
      default:
        line_index <= MID_CODE;
    endcase
  end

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
      step_over       <= 1'b0;
      bit_index       <= '0;
      bit_select      <= 1'b1;
      record_select   <= '0;
      anchor          <= 1'b0;
      ones            <= '0;
      clock_probe     <= 1'b0;
      word_count      <= '0;
      owing           <= 1'b0;
      checking        <= 1'b0;
      last_checking   <= 1'b0;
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
      any_next        <= '0;
      any_previous    <= '0;
      any_new         <= '0;
      left_found      <= '0;
      probe           <= '0;
      probe_last      <= '0;
      probe_right     <= 1'b0;
      pass_mode       <= PASS_SWEEP;
      pass_stage      <= '0;
      width_due       <= 1'b0;
      scan_valid      <= '0;
      scan_end        <= 1'b0;
      vref_first      <= '0;
      vref_last       <= '0;
      vref_any        <= 1'b0;
      for (int b = 0; b < BITS; b++) begin
        left_edge[b]  <= '0;
        right_edge[b] <= '0;
      end
    end else begin
      flag_set        <= '0;
      offset_start    <= 1'b0;
      checker_restart <= 1'b0;
      if (clear_stats)
        window_move <= '0;
      if (busy && training)
        train_cycles <= train_cycles + 1'b1;

      // scan pipeline: entry, difference, distance, then the end of the scan
      scan_valid[0] <= (phase == NEAREST || phase == SKEW_SCAN) && !count[6];
      scan_valid[1] <= scan_valid[0];
      scan_valid[2] <= scan_valid[1];
      scan_end      <= scan_valid[2] && scan_code[2] == 6'd63;

      step_over      <= phase != IDLE && phase != ADVANCE && step_cycles >= step_limit(step);
      width_due      <= phase == EDGE_PASS && pass_stage == 3'd5 && pass_mode != PASS_DESKEW;

      // eye width in stage 6 of a pass, from a strobe set in stage 5
      for (int b = 0; b < BITS; b++)
        if (width_due && bit_select[b])
          eye_width[12*b +: 12] <= (width_ps < 0) ? 12'd0 : (width_ps > 4095) ? 12'd4095 : width_ps[11:0];

      // errors of a popped word come a cycle after its pop
      checking      <= pop && step != STEP_GATE;
      last_checking <= pop && last_word && step != STEP_GATE;
      if (pop) begin
        word_count <= word_count + 1'b1;
        if (last_word || step == STEP_GATE)
          owing <= 1'b0;
      end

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
              phase <= SKEW_MID;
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
                    probe       <= low_edge;
                    probe_last  <= high_edge;
                    probe_right <= 1'b0;
                    vcdl_code   <= low_sum[5:0];
                    any_new     <= '0;
                  end
                  default: begin
                    sweep        <= '0;
                    vcdl_code    <= '0;
                    any_now      <= '0;
                    now_at_first <= '0;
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
          if (count == 7'(GUARD - 1)) begin
            capture <= 1'b1;
            phase   <= ENTER;
          end
        end

        // RANGE TRIM AND TRACKING
        TRIM_WAIT: begin
          count <= count + 1'b1;
          if (count == 7'(TRIM_SETTLE - 1)) begin
            count       <= '0;
            ones        <= '0;
            clock_probe <= !clock_probe;
            phase       <= TRIM_VOTE;
          end
        end

        TRIM_VOTE: begin
          count <= count + 1'b1;
          ones  <= ones + late;
          if (count == 7'(VOTES - 1))
            phase <= TRIM_DECIDE;
        end

        TRIM_DECIDE: begin
          count <= '0;
          if (trim_stuck)
            flag_set[FLAG_RANGE] <= 1'b1;
          if (!clock_stopped) begin
            if (anchor) trim_fs <= trim_value;
            else        trim_base <= trim_value;
          end

          // A line that stops at low current gives no decision at all, so its trims are not moved.
          if (clock_stopped) begin
            flag_set[FLAG_RANGE] <= 1'b1;
            failed <= 1'b1;
            phase  <= FINISH;
          end else if (step == STEP_TRIM && bit_index != 0) begin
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
          if (count != 7'd3)
            count <= count + 1'b1;
          if (count == 7'd3 && !offset_busy) begin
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
          if (count >= 7'((step == STEP_VREF) ? VREF_SETTLE - 1 : CODE_SETTLE - 1)) begin
            count           <= '0;
            word_count      <= '0;
            fail_now        <= '0;
            fail_next       <= '0;
            fail_previous   <= '0;
            owing           <= 1'b1;
            read_en         <= 1'b1;
            checker_restart <= 1'b1;
            phase           <= READ_ISSUE;
          end
        end

        READ_ISSUE, READ_COLLECT: begin
          count <= count + 1'b1;
          if (phase == READ_ISSUE && count == 7'((step == STEP_GATE) ? 0 : WORDS - 1)) begin
            read_en <= 1'b0;
            count   <= '0;
            if (step == STEP_GATE) phase <= READ_PRE;
            else                   phase <= READ_COLLECT;
          end
          if (checking) begin
            fail_now      <= fail_now | error_now;
            fail_next     <= fail_next | error_next;
            fail_previous <= fail_previous | error_previous;
          end
          if (last_checking)
            phase <= RECORD;
          else if (phase == READ_COLLECT && count == 7'(READ_WAIT)) begin
            flag_set[FLAG_READ] <= 1'b1;
            failed <= 1'b1;
            owing  <= 1'b0;
            phase  <= FINISH;
          end
        end

        // The gate read's word is popped when it comes, so the FIFO holds none of it for the next
        // read. No word comes without a strobe, so the wait for it is bounded.
        READ_PRE: begin
          count <= count + 1'b1;
          if (count >= 7'(GATE_WAIT) && (word_count != 4'd0 || pop || count == 7'(2 * GATE_WAIT))) begin
            owing <= 1'b0;
            phase <= RECORD;
          end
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

            // A window that reaches an end of the DAC is only a warning: its middle still passes,
            // though the true centre may lie further out.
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
                  if (vref_first_next == 6'd0 || vref_last_next == 6'd63)
                    flag_set[FLAG_CLIPPED] <= 1'b1;
                  vref_code <= 6'((7'(vref_first_next) + 7'(vref_last_next) + 7'd1) >> 1);
                  phase     <= ADVANCE;
                end
              end else begin
                sweep     <= sweep + 1'b1;
                vref_code <= vref_code + 1'b1;
                phase     <= SETTLE;
              end
            end

            STEP_RECENTRE:
              phase <= PROBE_RECORD;

            default:
              phase <= SWEEP_RECORD;
          endcase
        end

        // CENTRING SWEEP, one bit a cycle behind its records
        SWEEP_RECORD: begin
          count         <= count + 1'b1;
          record_select <= (count == 7'd0) ? BITS'(1) : record_select << 1;
          for (int b = 0; b < BITS; b++)
            if (record_select[b] && count != 7'd0) begin
              left_edge[b]  <= sweep_left;
              right_edge[b] <= sweep_right;
              if (!selected_now) begin
                any_now[b] <= 1'b1;
                if (sweep == 7'd0) now_at_first[b] <= 1'b1;
              end
              if (!selected_next)
                any_next[b] <= 1'b1;
              if (!selected_previous)
                any_previous[b] <= 1'b1;
            end
          if (count == 7'(BITS)) begin
            count <= '0;
            if (sweep == 7'd63)
              phase <= EDGES;
            else begin
              sweep     <= sweep + 1'b1;
              vcdl_code <= vcdl_code + 1'b1;
              phase     <= SETTLE;
            end
          end
        end

        // RE-CENTRE, one bit a cycle: records selected, window tested, then written
        PROBE_RECORD: begin
          count         <= count + 1'b1;
          record_select <= (count == 7'd1) ? BITS'(1) : record_select << 1;
          for (int b = 0; b < BITS; b++)
            if (record_select[b] && count >= 7'd2 && probe_hit)
              any_new[b] <= 1'b1;
          if (count == 7'(BITS + 1)) begin
            count <= '0;
            phase <= PROBE_NEXT;
          end
        end

        PROBE_NEXT:
          if (probe < probe_last) begin
            probe     <= probe + 1'b1;
            vcdl_code <= 6'(probe + 1'b1);
            phase     <= SETTLE;
          end else begin
            bit_index  <= '0;
            bit_select <= BITS'(1);
            pass_stage <= '0;
            pass_mode  <= probe_right ? PASS_RIGHT : PASS_LEFT;
            phase      <= EDGE_PASS;
          end

        // CENTRING
        EDGES: begin
          bit_index  <= '0;
          bit_select <= BITS'(1);
          pass_stage <= '0;
          pass_mode  <= PASS_SWEEP;
          if (edge_missing) begin
            flag_set[FLAG_CENTRE] <= 1'b1;
            failed <= 1'b1;
            phase  <= FINISH;
          end else
            phase <= EDGE_PASS;
        end

        // Each bit's edges are finished, folded into the running minimum and maximum, and turned
        // into delays through the line table, one bit at a time.
        EDGE_PASS: begin
          pass_stage <= pass_stage + 1'b1;
          case (pass_stage)
            3'd1:
              for (int b = 0; b < BITS; b++)
                if (bit_select[b]) begin
                  if (pass_mode == PASS_LEFT)
                    left_found[b] <= selected_found;
                  // Such a bit keeps its centre, because both its edges move in by the window, so
                  // the window goes on and the flag asks the controller for a new training.
                  if (pass_mode == PASS_RIGHT && !selected_found && !left_found[b])
                    flag_set[FLAG_LOST] <= 1'b1;
                end
            3'd2: begin
              for (int b = 0; b < BITS; b++)
                if (bit_select[b]) begin
                  if (pass_mode == PASS_LEFT)
                    left_edge[b] <= selected_left;
                  else if (pass_mode == PASS_RIGHT)
                    right_edge[b] <= selected_right;
                end
              if (pass_mode == PASS_LEFT) begin
                pass_stage <= '0;
                bit_index  <= bit_index + 1'b1;
                bit_select <= {bit_select[BITS-2:0], bit_select[BITS-1]};
                if (bit_index == 3'(BITS - 1)) begin
                  any_new     <= '0;
                  probe_right <= 1'b1;
                  probe       <= low_edge;
                  probe_last  <= high_edge;
                  vcdl_code   <= low_sum[5:0];
                  count       <= '0;
                  phase       <= SETTLE;
                end
              end
            end
            3'd7:
              if (pass_mode == PASS_DESKEW) begin
                count <= '0;
                phase <= SKEW_TARGET;
              end else begin
                bit_index  <= bit_index + 1'b1;
                bit_select <= {bit_select[BITS-2:0], bit_select[BITS-1]};
                if (bit_index == 3'(BITS - 1))
                  phase <= NEAREST_TARGET;
              end
            default: ;
          endcase
        end

        NEAREST_TARGET: begin
          count <= '0;
          phase <= NEAREST;
        end

        NEAREST: begin
          count <= count + 1'b1;
          if (scan_end) begin
            sample_code <= best_code;
            vcdl_code   <= best_code;
            edges_valid <= 1'b1;
            phase       <= ADVANCE;
          end
        end

        // DESKEW, one bit at a time through the one distance unit
        SKEW_MID: begin
          count <= count + 1'b1;
          if (count == 7'd1) begin
            bit_index  <= '0;
            bit_select <= BITS'(1);
            pass_stage <= '0;
            pass_mode  <= PASS_DESKEW;
            phase      <= EDGE_PASS;
          end
        end

        SKEW_TARGET: begin
          count <= count + 1'b1;
          if (count == 7'd1) begin
            count <= '0;
            phase <= SKEW_SCAN;
          end
        end

        // A deskew at an end code with its target beyond that end is only a warning: the code is
        // the nearest the deskew has, and the second centring takes what is left for the byte.
        SKEW_SCAN: begin
          count <= count + 1'b1;
          if (scan_end) begin
            for (int b = 0; b < BITS; b++)
              if (bit_select[b])
                skew_code[6*b +: 6] <= best_code;
            if ((best_code == 6'd0 && below_first) || (best_code == 6'd63 && above_last))
              flag_set[FLAG_SATURATED] <= 1'b1;
            bit_index  <= bit_index + 1'b1;
            bit_select <= {bit_select[BITS-2:0], bit_select[BITS-1]};
            if (bit_index == 3'(BITS - 1))
              phase <= ADVANCE;
            else
              phase <= EDGE_PASS;
          end
        end

        FINISH: begin
          busy      <= 1'b0;
          cal_en    <= 1'b0;
          rx_cal    <= 1'b0;
          sel_fall  <= 1'b0;
          read_en   <= 1'b0;
          capture   <= 1'b0;
          vcdl_code <= sample_code;
          pass_mode <= PASS_SWEEP;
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
        if (step_over) begin
          flag_set[FLAG_STEP] <= 1'b1;
          failed <= 1'b1;
          owing  <= 1'b0;
          phase  <= FINISH;
        end
      end
    end
endmodule
