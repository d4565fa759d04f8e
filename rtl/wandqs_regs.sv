// Register file of the byte on a synchronous bus in the word clock domain.
`timescale 1ns / 1ps

module wandqs_regs #(parameter int BITS = 8, parameter int FLAGS = 13) (
  input  logic                clk, rst_n,

  // bus, read data valid the cycle after read
  input  logic [7:0]          address,
  input  logic [15:0]         write_data,
  input  logic                write,
  input  logic                read,
  output logic [15:0]         read_data,

  // modes and commands
  output logic                mode_read,
  output logic                mode_recal,
  output logic                mode_check,
  output logic                command_train,
  output logic                command_window,
  output logic                command_restart,
  output logic [6:0]          step_enable,
  output logic [11:0]         ui_ps,
  output logic [7:0]          recal_interval,

  // trained codes in, codes in use out
  input  logic [5:0]          trained_vcdl_code,
  input  logic [7:0]          trained_trim_base,
  input  logic [7:0]          trained_trim_fs,
  input  logic [4:0]          trained_gate_code,
  input  logic [5:0]          trained_vref_code,
  input  logic [6*BITS-1:0]   trained_skew_code,
  input  logic [5*BITS-1:0]   trained_rx_trim,
  output logic [5:0]          vcdl_code,
  output logic [7:0]          trim_base,
  output logic [7:0]          trim_fs,
  output logic [4:0]          gate_code,
  output logic [5:0]          vref_code,
  output logic [6*BITS-1:0]   skew_code,
  output logic [5*BITS-1:0]   rx_trim,

  // delay tables, each entry registered the cycle after its index
  input  logic [5:0]          line_index,
  output logic [11:0]         line_ps,
  input  logic [5:0]          skew_index,
  output logic [11:0]         skew_ps,

  // status
  input  logic                busy,
  input  logic                trained,
  input  logic                window_busy,
  input  logic [3:0]          step,
  input  logic [3:0]          stop_step,
  input  logic [FLAGS-1:0]    flag_set,
  input  logic [BITS-1:0]     cal_fail_bits,
  input  logic [31:0]         train_cycles,
  input  logic [15:0]         window_count,
  input  logic [5:0]          window_move,
  input  logic [12*BITS-1:0]  eye_width,
  input  logic [8*BITS-1:0]   left_edge,
  input  logic [8*BITS-1:0]   right_edge,
  input  logic [16*BITS-1:0]  error_count,
  input  logic [31:0]         bits_checked,
  output logic                any_flag
);
  // ADDRESS MAP
  localparam logic [7:0] MODE           = 8'h00;
  localparam logic [7:0] COMMAND        = 8'h01;
  localparam logic [7:0] STATUS         = 8'h02;
  localparam logic [7:0] FLAG           = 8'h03;
  localparam logic [7:0] STEP_ENABLE    = 8'h04;
  localparam logic [7:0] OVERRIDE       = 8'h05;
  localparam logic [7:0] UI_PS          = 8'h06;
  localparam logic [7:0] RECAL_INTERVAL = 8'h07;
  localparam logic [7:0] VCDL_CODE      = 8'h08;
  localparam logic [7:0] TRIM_BASE      = 8'h09;
  localparam logic [7:0] TRIM_FS        = 8'h0A;
  localparam logic [7:0] GATE_CODE      = 8'h0B;
  localparam logic [7:0] VREF_CODE      = 8'h0C;
  localparam logic [7:0] CAL_FAIL_BITS  = 8'h0D;
  localparam logic [7:0] CYCLES_LOW     = 8'h0E;
  localparam logic [7:0] CYCLES_HIGH    = 8'h0F;
  localparam logic [7:0] WINDOW_COUNT   = 8'h10;
  localparam logic [7:0] WINDOW_MOVE    = 8'h11;
  localparam logic [7:0] BITS_LOW       = 8'h12;
  localparam logic [7:0] BITS_HIGH      = 8'h13;
  localparam logic [7:0] SKEW_BASE      = 8'h18;    // one a bit
  localparam logic [7:0] RX_TRIM_BASE   = 8'h20;
  localparam logic [7:0] EYE_BASE       = 8'h28;
  localparam logic [7:0] EDGE_BASE      = 8'h30;
  localparam logic [7:0] ERROR_BASE     = 8'h38;
  localparam logic [7:0] LINE_TABLE     = 8'h40;    // 64 entries
  localparam logic [7:0] SKEW_TABLE     = 8'h80;    // 64 entries

  // The tables have no reset, so the controller loads both before training. An entry holds up to
  // 2047 ps, which covers the line's two UI and the deskew's range with room.
  localparam int ENTRY = 11;

  logic [ENTRY-1:0]  line_table [64];
  logic [ENTRY-1:0]  skew_table [64];
  logic [ENTRY-1:0]  line_entry, skew_entry;
  logic [5:0]        line_port, skew_port;
  logic              line_address, skew_address;
  logic              table_read, table_skew;
  logic [15:0]       register_data;
  logic [6:0]        override;
  logic [5:0]        override_vcdl_code;
  logic [7:0]        override_trim_base;
  logic [7:0]        override_trim_fs;
  logic [4:0]        override_gate_code;
  logic [5:0]        override_vref_code;
  logic [6*BITS-1:0] override_skew_code;
  logic [5*BITS-1:0] override_rx_trim;
  logic [FLAGS-1:0]  flags;

  // CODES IN USE
  assign vcdl_code = override[0] ? override_vcdl_code : trained_vcdl_code;
  assign trim_base = override[1] ? override_trim_base : trained_trim_base;
  assign trim_fs   = override[2] ? override_trim_fs   : trained_trim_fs;
  assign gate_code = override[3] ? override_gate_code : trained_gate_code;
  assign vref_code = override[4] ? override_vref_code : trained_vref_code;
  assign skew_code = override[5] ? override_skew_code : trained_skew_code;
  assign rx_trim   = override[6] ? override_rx_trim   : trained_rx_trim;

  assign any_flag = |flags;

  // TABLE PORTS
  // One read port a table: the sequencer's index while it is busy, the bus address otherwise.
  // A port holds its entry between reads, so a read-back stays put like the other registers.
  assign line_address = address >= LINE_TABLE && address < LINE_TABLE + 8'd64;
  assign skew_address = address >= SKEW_TABLE && address < SKEW_TABLE + 8'd64;
  assign line_port    = busy ? line_index : address[5:0];
  assign skew_port    = busy ? skew_index : address[5:0];

  always_ff @(posedge clk) begin
    if (busy || (read && line_address))
      line_entry <= line_table[line_port];
    if (busy || (read && skew_address))
      skew_entry <= skew_table[skew_port];
  end

  assign line_ps = 12'(line_entry);
  assign skew_ps = 12'(skew_entry);

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_read          <= 1'b0;
      mode_recal         <= 1'b0;
      mode_check         <= 1'b0;
      command_train      <= 1'b0;
      command_window     <= 1'b0;
      command_restart    <= 1'b0;
      step_enable        <= '1;
      ui_ps              <= 12'd625;
      recal_interval     <= 8'd64;
      override           <= '0;
      override_vcdl_code <= 6'd32;
      override_trim_base <= 8'd128;
      override_trim_fs   <= 8'd128;
      override_gate_code <= 5'd0;
      override_vref_code <= 6'd30;
      override_skew_code <= {BITS{6'd32}};
      override_rx_trim   <= {BITS{5'd16}};
      flags              <= '0;
    end else begin
      command_train   <= 1'b0;
      command_window  <= 1'b0;
      command_restart <= 1'b0;
      flags <= flags | flag_set;
      if (write) begin
        if (address >= SKEW_BASE && address < SKEW_BASE + 8'(BITS))
          override_skew_code[6*address[2:0] +: 6] <= write_data[5:0];
        else if (address >= RX_TRIM_BASE && address < RX_TRIM_BASE + 8'(BITS))
          override_rx_trim[5*address[2:0] +: 5] <= write_data[4:0];
        else
          case (address)
            MODE:           {mode_check, mode_recal, mode_read} <= write_data[2:0];
            COMMAND: begin
              command_train   <= write_data[0];
              command_window  <= write_data[1];
              command_restart <= write_data[3];
              if (write_data[2])
                flags <= flag_set;
            end
            FLAG:           flags <= (flags & ~write_data[FLAGS-1:0]) | flag_set;
            STEP_ENABLE:    step_enable <= write_data[6:0];
            OVERRIDE:       override <= write_data[6:0];
            UI_PS:          ui_ps <= write_data[11:0];
            RECAL_INTERVAL: recal_interval <= write_data[7:0];
            VCDL_CODE:      override_vcdl_code <= write_data[5:0];
            TRIM_BASE:      override_trim_base <= write_data[7:0];
            TRIM_FS:        override_trim_fs <= write_data[7:0];
            GATE_CODE:      override_gate_code <= write_data[4:0];
            VREF_CODE:      override_vref_code <= write_data[5:0];
            default: ;
          endcase
      end
    end

  // TABLE WRITES
  always_ff @(posedge clk)
    if (write && line_address)
      line_table[address[5:0]] <= write_data[ENTRY-1:0];
    else if (write && skew_address)
      skew_table[address[5:0]] <= write_data[ENTRY-1:0];

  // READS
  // A table read-back while the sequencer is busy reads zero, because the port is the sequencer's.
  assign read_data = table_read ? 16'(table_skew ? skew_entry : line_entry) : register_data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      table_read <= 1'b0;
      table_skew <= 1'b0;
    end else if (read) begin
      table_read <= !busy && (line_address || skew_address);
      table_skew <= skew_address;
    end else if (busy)
      table_read <= 1'b0;

  // The per-bit blocks and the single registers are decoded side by side, so the bus address
  // passes a block select after its bit select and no chain of range compares.
  logic        bit_block;
  logic [2:0]  slot;
  logic [15:0] bit_register, single_register;

  assign slot      = address[2:0];
  assign bit_block = address[7:3] >= SKEW_BASE[7:3] && address[7:3] <= ERROR_BASE[7:3];

  always_comb begin
    bit_register = '0;
    if (int'(slot) < BITS)
      case (address[7:3])
        SKEW_BASE[7:3]:    bit_register = 16'(skew_code[6*slot +: 6]);
        RX_TRIM_BASE[7:3]: bit_register = 16'(rx_trim[5*slot +: 5]);
        EYE_BASE[7:3]:     bit_register = 16'(eye_width[12*slot +: 12]);
        EDGE_BASE[7:3]:    bit_register = {right_edge[8*slot +: 8], left_edge[8*slot +: 8]};
        ERROR_BASE[7:3]:   bit_register = error_count[16*slot +: 16];
        default: ;
      endcase
  end

  always_comb
    case (address)
      MODE:           single_register = {13'd0, mode_check, mode_recal, mode_read};
      STATUS:         single_register = {4'd0, stop_step, step, 1'b0, window_busy, trained, busy};
      FLAG:           single_register = 16'(flags);
      STEP_ENABLE:    single_register = 16'(step_enable);
      OVERRIDE:       single_register = 16'(override);
      UI_PS:          single_register = 16'(ui_ps);
      RECAL_INTERVAL: single_register = 16'(recal_interval);
      VCDL_CODE:      single_register = 16'(vcdl_code);
      TRIM_BASE:      single_register = 16'(trim_base);
      TRIM_FS:        single_register = 16'(trim_fs);
      GATE_CODE:      single_register = 16'(gate_code);
      VREF_CODE:      single_register = 16'(vref_code);
      CAL_FAIL_BITS:  single_register = 16'(cal_fail_bits);
      CYCLES_LOW:     single_register = train_cycles[15:0];
      CYCLES_HIGH:    single_register = train_cycles[31:16];
      WINDOW_COUNT:   single_register = window_count;
      WINDOW_MOVE:    single_register = 16'(window_move);
      BITS_LOW:       single_register = bits_checked[15:0];
      BITS_HIGH:      single_register = bits_checked[31:16];
      default:        single_register = '0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      register_data <= '0;
    else if (read)
      register_data <= bit_block ? bit_register : single_register;
endmodule
