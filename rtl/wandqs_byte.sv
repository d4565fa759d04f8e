// Read logic of one byte: eight DQ bits sharing one strobe.
`timescale 1ns / 1ps

module wandqs_byte #(
  parameter int BITS         = 8,
  parameter int SYNC_STAGES  = 2,      // every flop synchroniser and reset synchroniser
  // Word cycles from the fall of read_en to the burst's last FIFO write. At tDQSCK 3.5 ns the
  // preamble, the strobe path and the last byte's load put that write 8.8 ns after read_en falls,
  // and the strobe's phase against the word clock adds up to one more cycle (18.8 ns), so two
  // cycles would do and one of margin is added.
  parameter int READ_LATENCY = 3
) (
  input  logic                clk_word,        // 100 MHz controller word clock
  input  logic                rst_n,

  // divided strobe side
  input  logic                clk_div_late,    // clk_div delayed past deser clock to q
  input  logic                gate_open,       // pulse at each gate opening
  input  logic [8*BITS-1:0]   deser_q,         // bit b in [8b+7:8b], [8b] first in time

  // asynchronous decisions
  input  logic                late,            // phase comparator, 1 = line late
  input  logic                pre,             // preamble seen at gate opening

  // controller
  input  logic                read_cmd,        // one cycle a BL16 in read mode
  input  logic                refresh_window,  // strobe idle for a recalibration window
  input  logic                read_pop,        // acknowledges a word marked by read_valid
  output logic                read_valid,      // marks each word once
  output logic [16*BITS-1:0]  read_data,       // bit b in [16b+15:16b], [16b] first in time
  output logic                busy,
  output logic                window_pending,  // a window waits for the read path to drain
  output logic                fail,

  // register bus
  input  logic [7:0]          reg_address,
  input  logic [15:0]         reg_write_data,
  input  logic                reg_write,
  input  logic                reg_read,
  output logic [15:0]         reg_read_data,

  // analog controls
  output logic                read_en,
  output logic                cal_en,
  output logic                rx_cal,
  output logic                sel_fall,
  output logic [5:0]          vcdl_code,
  output logic [7:0]          trim_base,
  output logic [7:0]          trim_fs,
  output logic [4:0]          gate_code,
  output logic [5:0]          vref_code,
  output logic [6*BITS-1:0]   skew_code,
  output logic [5*BITS-1:0]   rx_trim
);
  // A read is in flight until read_en has been low for the read latency, the cycle in which the
  // write pointer's first synchroniser stage takes the last write, and the remaining stages.
  localparam int READ_DRAIN = READ_LATENCY + SYNC_STAGES + 1;

  // MODES AND SETTINGS
  logic              mode_read, mode_recal, mode_check;
  logic              command_train, command_window, command_restart;
  logic [6:0]        step_enable;
  logic [11:0]       ui_ps;
  logic [7:0]        recal_interval, refresh_count;
  logic              refresh_previous, refresh_due;
  logic              window_held, window_start, train_held, train_want, train_start;
  logic              read_accept, command_dropped;

  // SEQUENCER SIDE
  logic              seq_busy, trained, window_busy;
  logic [3:0]        step, stop_step;
  logic [9:0]        seq_flags;
  logic              seq_read_en, seq_cal_en, seq_pop, capture, checker_restart;
  logic              first_word, last_word;
  logic [5:0]        line_index, skew_index;
  logic [11:0]       line_ps, skew_ps;
  logic [5:0]        trained_vcdl_code, trained_vref_code;
  logic [7:0]        trained_trim_base, trained_trim_fs;
  logic [4:0]        trained_gate_code;
  logic [6*BITS-1:0] trained_skew_code;
  logic [5*BITS-1:0] trained_rx_trim;
  logic [12*BITS-1:0] eye_width;
  logic [8*BITS-1:0] left_edge, right_edge;
  logic [31:0]       train_cycles;
  logic [15:0]       window_count;
  logic [5:0]        window_move;

  // DATA PATH
  logic              widen_request, fifo_write, fifo_pop, fifo_valid, fifo_empty, overflow, underflow;
  logic [$clog2(READ_DRAIN+1)-1:0] read_quiet_count;
  logic              read_idle, strobe_idle;
  logic [16*BITS-1:0] fifo_data;
  logic [16*BITS-1:0] widen_word;
  logic [BITS-1:0]   error_now, error_next, error_previous;
  logic [16*BITS-1:0] error_count;
  logic [31:0]       bits_checked [BITS];

  // OFFSET CALIBRATION
  logic              offset_start;
  logic              offset_busy;
  logic [BITS-1:0]   offset_fail;
  logic [BITS-1:0]   decision_capture, decision;

  // RESETS AND SYNCHRONISERS
  logic              word_rst_n, strobe_rst_n, late_synced, pre_synced;
  logic              clock_probe, clock_probe_strobe, clock_echo;

  wandqs_reset_sync #(.STAGES(SYNC_STAGES)) word_reset_sync (
    .clk(clk_word), .rst_n, .allow(1'b1), .rst_sync_n(word_rst_n)
  );

  // The strobe domain's clock runs only in a burst or while cal_en feeds ck800 through the line,
  // so its reset is released on the word clock, and only while that clock is stopped.
  assign strobe_idle = !cal_en && !rx_cal && read_quiet_count == READ_DRAIN;

  wandqs_reset_sync #(.STAGES(SYNC_STAGES)) strobe_reset_sync (
    .clk(clk_word), .rst_n, .allow(strobe_idle), .rst_sync_n(strobe_rst_n)
  );

  wandqs_sync #(.WIDTH(1), .STAGES(SYNC_STAGES)) late_sync (
    .clk(clk_word), .rst_n(word_rst_n), .d(late), .q(late_synced)
  );

  wandqs_sync #(.WIDTH(1), .STAGES(SYNC_STAGES)) pre_sync (
    .clk(clk_word), .rst_n(word_rst_n), .d(pre), .q(pre_synced)
  );

  // clk_o is checked by a round trip of the sequencer's probe through the divided strobe. A count
  // of its edges sampled on the word clock would not do, because ck800 is exactly eight word cycles.
  wandqs_sync #(.WIDTH(1), .STAGES(SYNC_STAGES)) clock_probe_sync (
    .clk(clk_div_late), .rst_n(strobe_rst_n), .d(clock_probe), .q(clock_probe_strobe)
  );

  wandqs_sync #(.WIDTH(1), .STAGES(SYNC_STAGES)) clock_echo_sync (
    .clk(clk_word), .rst_n(word_rst_n), .d(clock_probe_strobe), .q(clock_echo)
  );

  // Slicer decisions in calibration come through the deserialiser on the divided ck800.
  always_ff @(posedge clk_div_late or negedge strobe_rst_n)
    if (!strobe_rst_n)
      decision_capture <= '0;
    else
      for (int b = 0; b < BITS; b++)
        decision_capture[b] <= deser_q[8*b];

  wandqs_sync #(.WIDTH(BITS), .STAGES(SYNC_STAGES)) decision_sync (
    .clk(clk_word), .rst_n(word_rst_n), .d(decision_capture), .q(decision)
  );

  // READ PATH STATE
  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n)
      read_quiet_count <= '0;
    else if (read_en)
      read_quiet_count <= '0;
    else if (read_quiet_count != READ_DRAIN)
      read_quiet_count <= read_quiet_count + 1'b1;

  assign read_idle   = read_quiet_count == READ_DRAIN && fifo_empty && strobe_rst_n;
  assign read_accept = mode_read && read_cmd && !seq_busy;

  // TRAINING AND REFRESH WINDOWS
  // A training run or a window starts only on an idle read path, and a read command in the same
  // cycle goes first. A window is held until then, and so is a training command unless the
  // sequencer is running, which drops it.
  assign refresh_due  = mode_recal && refresh_window && !refresh_previous
                        && refresh_count + 1'b1 >= recal_interval;
  assign train_want   = (command_train && !seq_busy) || train_held;
  assign train_start  = train_want && read_idle && !read_accept;
  assign window_start = window_held && read_idle && !seq_busy && !train_want && !read_accept;

  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) begin
      refresh_previous <= 1'b0;
      refresh_count    <= '0;
      window_held      <= 1'b0;
      train_held       <= 1'b0;
      command_dropped  <= 1'b0;
    end else begin
      refresh_previous <= refresh_window;
      if (mode_recal && refresh_window && !refresh_previous)
        refresh_count <= refresh_due ? '0 : refresh_count + 1'b1;
      window_held     <= (window_held || command_window || refresh_due) && !window_start;
      train_held      <= train_want && !train_start;
      command_dropped <= seq_busy && ((mode_read && read_cmd) || command_train);
    end

  // CONTROLLER SIDE
  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) begin
      read_en       <= 1'b0;
      widen_request <= 1'b0;
    end else begin
      read_en       <= seq_busy ? seq_read_en : read_accept;
      widen_request <= seq_busy ? capture : mode_read;
    end

  assign cal_en         = seq_cal_en;
  assign fifo_pop       = seq_busy ? seq_pop : read_pop;
  assign busy           = seq_busy;
  assign window_pending = window_held;
  assign read_valid     = seq_busy ? 1'b0 : fifo_valid;
  assign read_data      = seq_busy ? '0 : fifo_data;

  // BLOCKS
  wandqs_regs #(.BITS(BITS), .FLAGS(13)) regs (
    .clk(clk_word), .rst_n(word_rst_n),
    .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read(reg_read),
    .read_data(reg_read_data),
    .mode_read, .mode_recal, .mode_check, .command_train, .command_window, .command_restart,
    .step_enable, .ui_ps, .recal_interval,
    .trained_vcdl_code, .trained_trim_base, .trained_trim_fs, .trained_gate_code,
    .trained_vref_code, .trained_skew_code, .trained_rx_trim,
    .vcdl_code, .trim_base, .trim_fs, .gate_code, .vref_code, .skew_code, .rx_trim,
    .line_index, .line_ps, .skew_index, .skew_ps,
    .busy(seq_busy), .trained, .window_busy, .step, .stop_step,
    .flag_set({command_dropped, seq_flags[9:7], underflow, overflow, seq_flags[6:0]}),
    .cal_fail_bits(offset_fail),
    .train_cycles, .window_count, .window_move, .eye_width, .left_edge, .right_edge,
    .error_count, .bits_checked(bits_checked[0]),
    .any_flag(fail)
  );

  wandqs_sequencer #(.BITS(BITS)) sequencer (
    .clk(clk_word), .rst_n(word_rst_n),
    .start(train_start), .window(window_start), .step_enable, .ui_ps,
    .late(late_synced), .pre(pre_synced), .clock_probe, .clock_echo,
    .offset_start, .offset_busy, .offset_fail,
    .read_en(seq_read_en), .capture, .word_valid(fifo_valid), .pop(seq_pop), .checker_restart,
    .first_word, .last_word, .error_now, .error_next, .error_previous,
    .line_index, .line_ps, .skew_index, .skew_ps,
    .cal_en(seq_cal_en), .rx_cal, .sel_fall,
    .vcdl_code(trained_vcdl_code), .trim_base(trained_trim_base), .trim_fs(trained_trim_fs),
    .gate_code(trained_gate_code), .vref_code(trained_vref_code), .skew_code(trained_skew_code),
    .busy(seq_busy), .trained, .window_busy, .step, .stop_step, .flag_set(seq_flags),
    .eye_width, .left_edge_code(left_edge), .right_edge_code(right_edge),
    .train_cycles, .window_count, .window_move,
    .clear_stats(command_restart)
  );

  wandqs_widen #(.BITS(BITS)) widen (
    .clk_div_late, .rst_n(strobe_rst_n), .gate_open, .request(widen_request), .cal_en, .rx_cal,
    .deser_q, .write(fifo_write), .word(widen_word)
  );

  wandqs_fifo #(.WIDTH(16 * BITS), .DEPTH_LOG2(3), .SYNC_STAGES(SYNC_STAGES)) fifo (
    .write_clk(clk_div_late), .write_rst_n(strobe_rst_n), .write(fifo_write), .write_data(widen_word),
    .read_clk(clk_word), .read_rst_n(word_rst_n), .read(fifo_pop), .read_valid(fifo_valid),
    .read_data(fifo_data), .empty(fifo_empty), .overflow, .underflow
  );

  // Every bit has its own PRBS7 phase, so neighbours never carry the same pattern.
  function automatic logic [6:0] seed(input int index);
    case (index % 8)
      0: return 7'h7F;
      1: return 7'h35;
      2: return 7'h4B;
      3: return 7'h11;
      4: return 7'h5A;
      5: return 7'h27;
      6: return 7'h63;
      default: return 7'h0F;
    endcase
  endfunction

  // Every receiver's search starts on the same pulse, so one search serves the byte.
  wandqs_offset_cal #(.LANES(BITS)) offset (
    .clk(clk_word), .rst_n(word_rst_n), .start(offset_start), .decision,
    .trim(trained_rx_trim), .busy(offset_busy), .done(), .fail(offset_fail)
  );

  for (genvar b = 0; b < BITS; b++) begin : bit_logic
    wandqs_prbs #(.SEED(seed(b))) prbs (
      .clk(clk_word), .rst_n(word_rst_n),
      .restart(command_restart), .training(seq_busy), .training_restart(checker_restart),
      .word_valid(fifo_valid), .word(fifo_data[16*b +: 16]),
      .first_word(seq_busy && first_word), .last_word(seq_busy && last_word),
      .count_enable(!seq_busy && mode_check),
      .error_now(error_now[b]), .error_next(error_next[b]), .error_previous(error_previous[b]),
      .error_count(error_count[16*b +: 16]), .bits_checked(bits_checked[b])
    );

  end
endmodule
