// Controller of the datring PLL, on the reference clock.
//
// After reset, power-down exit or an ndiv change it starts the bias with vctrl preset, then
// searches the band binary MSB first by counting feedback edges against the reference, counts
// the untried neighbour of the last step and keeps the nearer band. It loads the pump trim from
// the table, closes the loop and declares lock after 64 slip-free cycles with a 64-cycle count
// within one. A slip or a count off by two restarts the search in lock mode, reacquires on the
// register codes in bypass and only clears locked in hold.
//
// A count window whose feedback side never answered its handshake reads as no count, which is
// a loss in lock and never passes a search step or the lock check. In the search it raises
// cal_fail and the fault bit (status[7]) at once and goes back to START, so a ring that starts
// late is still found. A second acquisition timeout with no lock between raises both as well.
// The fault bit clears when locked rises, and cal_fail when a search keeps a band within
// CAL_FAIL_COUNTS or when bypass loads its codes, provided the fault bit is low.

// verilator lint_off DECLFILENAME
// The capture stage lives in this file so that the controller reads on its own.

// Receiving-domain flops of every clock-domain crossing
module datring_ctrl_capture #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d /*verilator public_flat_rw*/,
  output logic [WIDTH-1:0] q /*verilator public_flat_rw*/
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else q <= d;
  end

endmodule

// verilator lint_on DECLFILENAME

module datring_ctrl #(
  parameter int START_CYCLES = 128,
  parameter int SETTLE_CYCLES = 8,
  parameter int ACQUIRE_TIMEOUT = 1024
) (
  input  logic       clk_ref,
  input  logic       clk_fb,
  input  logic       slip,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [3:0] band_b,
  output logic [4:0] trim,
  output logic [1:0] ndiv,
  output logic       pd,
  output logic       cp_en,
  output logic       preset,
  output logic       locked,
  output logic       cal_fail
);

`include "datring_ctrl_table.svh"

  // Sequence lengths
  localparam int SHORT_COUNT = 32;
  localparam int LONG_COUNT = 64;
  localparam int STOP_TIMEOUT = 16;
  localparam int LOAD_CYCLES = 4;
  localparam int LOCK_CYCLES = 64;
  localparam int TABLE_ENTRIES = 48;
  localparam logic [3:0] FIRST_BAND = 4'd8;

  localparam int SEQUENCE_LIMIT = (START_CYCLES > ACQUIRE_TIMEOUT) ? START_CYCLES : ACQUIRE_TIMEOUT;
  localparam int SEQUENCE_WIDTH = $clog2(SEQUENCE_LIMIT + 1);
  localparam int MEASURE_LIMIT = (SETTLE_CYCLES > LONG_COUNT) ? SETTLE_CYCLES : LONG_COUNT;
  localparam int MEASURE_WIDTH = $clog2(MEASURE_LIMIT + 1);

  // Register addresses
  localparam logic [3:0] ADDR_MODE = 4'd0;
  localparam logic [3:0] ADDR_NDIV = 4'd1;
  localparam logic [3:0] ADDR_BAND = 4'd2;
  localparam logic [3:0] ADDR_TRIM = 4'd3;
  localparam logic [3:0] ADDR_STATUS = 4'd4;
  localparam logic [3:0] ADDR_BAND_NOW = 4'd5;
  localparam logic [3:0] ADDR_TRIM_NOW = 4'd6;
  localparam logic [3:0] ADDR_COUNT = 4'd7;
  localparam logic [3:0] ADDR_TABLE_INDEX = 4'd8;
  localparam logic [3:0] ADDR_TABLE_DATA = 4'd9;

  typedef enum logic [1:0] {
    MODE_LOCK = 2'd0,
    MODE_HOLD = 2'd1,
    MODE_BYPASS = 2'd2,
    MODE_POWER_DOWN = 2'd3
  } mode_t;

  // The codes read back in status[6:4]
  typedef enum logic [2:0] {
    STATE_POWER_DOWN = 3'd0,
    STATE_START = 3'd1,
    STATE_SEARCH = 3'd2,
    STATE_NEIGHBOUR = 3'd3,
    STATE_LOAD = 3'd4,
    STATE_ACQUIRE = 3'd5,
    STATE_LOCKED = 3'd6,
    STATE_HOLD = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    MEASURE_IDLE = 2'd0,
    MEASURE_SETTLE = 2'd1,
    MEASURE_COUNT = 2'd2,
    MEASURE_STOP = 2'd3
  } measure_t;

  // ndiv code 3 runs the divider as code 2
  function automatic logic [1:0] divider_mode(input logic [1:0] code);
    divider_mode = (code == 2'd3) ? 2'd2 : code;
  endfunction

  function automatic logic [7:0] distance_to_target(input logic [7:0] count);
    distance_to_target = (count >= 8'(LONG_COUNT)) ? count - 8'(LONG_COUNT) : 8'(LONG_COUNT) - count;
  endfunction

  // Registers and sequencer state
  mode_t mode;
  logic [1:0] ndiv_reg;
  logic [3:0] band_reg;
  logic [4:0] trim_reg;
  logic [5:0] table_index;
  logic [4:0] trim_table [TABLE_ENTRIES];

  state_t state;
  logic [SEQUENCE_WIDTH-1:0] sequence_timer;
  logic [1:0] search_bit;
  logic [3:0] last_band;
  logic [7:0] last_count;
  logic [7:0] count_latest;
  logic count_good;
  logic [6:0] slip_run;
  logic search_miss;
  logic fault;
  logic timed_out;

  // Measurement engine
  measure_t measure_phase;
  logic [MEASURE_WIDTH-1:0] measure_timer;
  logic count_enable;
  logic measure_discard;
  logic ack_seen;

  // Crossings
  logic enable_capture_q;
  logic enable_seen;
  logic counting;
  logic [7:0] fb_count;
  logic ack_capture_q;
  logic ack;
  logic slip_capture_q;
  logic slip_sync;
  logic [7:0] count_capture_q;

  // Register writes
  logic write_mode, write_ndiv, write_band, write_trim, write_index, write_table;
  mode_t mode_next;
  logic [1:0] ndiv_reg_next;
  logic [1:0] divider_now, divider_next;
  logic [3:0] band_reg_next;
  logic [4:0] trim_reg_next;
  logic ndiv_restart;
  logic bypass_reload;

  assign write_mode = reg_we && reg_addr == ADDR_MODE;
  assign write_ndiv = reg_we && reg_addr == ADDR_NDIV;
  assign write_band = reg_we && reg_addr == ADDR_BAND;
  assign write_trim = reg_we && reg_addr == ADDR_TRIM;
  assign write_index = reg_we && reg_addr == ADDR_TABLE_INDEX;
  assign write_table = reg_we && reg_addr == ADDR_TABLE_DATA;

  logic [1:0] mode_written;
  assign mode_written = reg_wdata[1:0];

  always_comb begin
    if (write_mode) mode_next = mode_t'(mode_written);
    else mode_next = mode;
  end

  assign ndiv_reg_next = write_ndiv ? reg_wdata[1:0] : ndiv_reg;
  assign band_reg_next = write_band ? reg_wdata[3:0] : band_reg;
  assign trim_reg_next = write_trim ? reg_wdata[4:0] : trim_reg;
  assign divider_now = divider_mode(ndiv_reg);
  assign divider_next = divider_mode(ndiv_reg_next);

  // Only a write that moves the divider restarts, so 2 and 3 count as one mode
  assign ndiv_restart = divider_next != divider_now;
  assign bypass_reload = band_reg_next != band_reg || trim_reg_next != trim_reg;

  // reg_wdata[7:6] has no register bit behind it
  // verilator lint_off UNUSEDSIGNAL
  logic [7:0] write_data_used;
  assign write_data_used = reg_wdata;
  // verilator lint_on UNUSEDSIGNAL

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      mode <= MODE_LOCK;
      ndiv_reg <= 2'd2;
      band_reg <= 4'd8;
      trim_reg <= 5'd16;
      table_index <= 6'd0;
      for (int i = 0; i < TABLE_ENTRIES; i++) trim_table[i] <= trim_reset(6'(i));
    end else begin
      mode <= mode_next;
      ndiv_reg <= ndiv_reg_next;
      band_reg <= band_reg_next;
      trim_reg <= trim_reg_next;
      if (write_index) table_index <= reg_wdata[5:0];
      if (write_table && table_index < 6'(TABLE_ENTRIES)) trim_table[table_index] <= reg_wdata[4:0];
    end
  end

  // Table reads
  logic [4:0] table_data;
  logic [4:0] start_trim;
  logic [4:0] table_trim;

  assign table_data = (table_index < 6'(TABLE_ENTRIES)) ? trim_table[table_index] : 5'd0;
  assign start_trim = trim_table[{divider_next, FIRST_BAND}];

  // fb domain: synchronised enable, counter, and the enable it sees sent back as ack
  datring_ctrl_capture #(.WIDTH(1)) u_enable_capture (
    .clk(clk_fb), .rst_n(rst_n), .d(count_enable), .q(enable_capture_q)
  );

  always_ff @(posedge clk_fb or negedge rst_n) begin
    if (!rst_n) begin
      enable_seen <= 1'b0;
      counting <= 1'b0;
      fb_count <= 8'd0;
    end else begin
      enable_seen <= enable_capture_q;
      counting <= enable_seen;
      if (enable_seen) begin
        if (!counting) fb_count <= 8'd1;
        else if (fb_count != 8'hff) fb_count <= fb_count + 8'd1;
      end
    end
  end

  // Back to the reference domain
  datring_ctrl_capture #(.WIDTH(1)) u_ack_capture (
    .clk(clk_ref), .rst_n(rst_n), .d(enable_seen), .q(ack_capture_q)
  );

  datring_ctrl_capture #(.WIDTH(1)) u_slip_capture (
    .clk(clk_ref), .rst_n(rst_n), .d(slip), .q(slip_capture_q)
  );

  // The count is read only once ack has fallen, when the fb counter no longer moves
  datring_ctrl_capture #(.WIDTH(8)) u_count_capture (
    .clk(clk_ref), .rst_n(rst_n), .d(fb_count), .q(count_capture_q)
  );

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ack <= 1'b0;
      slip_sync <= 1'b0;
    end else begin
      ack <= ack_capture_q;
      slip_sync <= slip_capture_q;
    end
  end

  // Measurement engine
  logic measure_flush;
  logic program_search, program_monitor;
  logic measure_long;
  logic measure_answered, measure_stopped, measure_done;
  logic count_missing;
  logic [7:0] measure_count;

  assign program_search = state == STATE_SEARCH || state == STATE_NEIGHBOUR;
  assign program_monitor = state == STATE_ACQUIRE || state == STATE_LOCKED || state == STATE_HOLD;
  assign measure_long = state != STATE_SEARCH || search_bit == 2'd0;
  assign measure_count = count_capture_q;

  // A window whose fb side never answered ends on the timeout and holds no count
  assign measure_answered = ack_seen && !ack;
  assign measure_stopped = measure_phase == MEASURE_STOP &&
                           (measure_answered || measure_timer == MEASURE_WIDTH'(STOP_TIMEOUT - 1));
  assign measure_done = measure_stopped && !measure_discard;
  assign count_missing = measure_done && !measure_answered;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      measure_phase <= MEASURE_IDLE;
      measure_timer <= '0;
      count_enable <= 1'b0;
      measure_discard <= 1'b0;
      ack_seen <= 1'b0;
    end else begin
      case (measure_phase)
        MEASURE_IDLE: begin
          measure_timer <= '0;
          if (!measure_flush && program_search) begin
            measure_phase <= MEASURE_SETTLE;
          end else if (!measure_flush && program_monitor) begin
            measure_phase <= MEASURE_COUNT;
            count_enable <= 1'b1;
            ack_seen <= 1'b0;
          end
        end

        MEASURE_SETTLE: begin
          if (measure_flush) begin
            measure_phase <= MEASURE_IDLE;
          end else if (measure_timer == MEASURE_WIDTH'(SETTLE_CYCLES - 1)) begin
            measure_phase <= MEASURE_COUNT;
            measure_timer <= '0;
            count_enable <= 1'b1;
            ack_seen <= 1'b0;
          end else begin
            measure_timer <= measure_timer + 1'b1;
          end
        end

        MEASURE_COUNT: begin
          ack_seen <= ack_seen || ack;
          if (measure_flush ||
              measure_timer == MEASURE_WIDTH'((measure_long ? LONG_COUNT : SHORT_COUNT) - 1)) begin
            measure_phase <= MEASURE_STOP;
            measure_timer <= '0;
            count_enable <= 1'b0;
            measure_discard <= measure_flush;
          end else begin
            measure_timer <= measure_timer + 1'b1;
          end
        end

        default: begin
          ack_seen <= ack_seen || ack;
          if (measure_stopped) begin
            measure_phase <= MEASURE_IDLE;
            measure_timer <= '0;
            measure_discard <= 1'b0;
          end else begin
            measure_timer <= measure_timer + 1'b1;
            if (measure_flush) measure_discard <= 1'b1;
          end
        end
      endcase
    end
  end

  // Count judgement
  logic count_near, count_far;
  logic slip_free;
  logic loss;
  logic lock_ready;

  assign count_near = measure_answered && distance_to_target(measure_count) <= 8'd1;
  assign count_far = !count_near;
  assign slip_free = slip_run == 7'(LOCK_CYCLES);
  assign loss = !slip_sync || (measure_done && count_far);
  assign lock_ready = slip_free && count_good;

  // Band decision
  logic [3:0] trial_bit;
  logic trial_kept;
  logic [7:0] distance_now, distance_last;
  logic neighbour_wins;
  logic [3:0] final_band;
  logic [7:0] final_distance;

  assign trial_bit = 4'b0001 << search_bit;
  assign trial_kept = measure_count <= (measure_long ? 8'(LONG_COUNT) : 8'(SHORT_COUNT));
  assign distance_now = distance_to_target(measure_count);
  assign distance_last = distance_to_target(last_count);

  // On a tie the lower band wins
  assign neighbour_wins = distance_now < distance_last ||
                          (distance_now == distance_last && band < last_band);

  // In SEARCH this is the last step on band 15, which has no upper neighbour
  assign final_band = (state == STATE_NEIGHBOUR && !neighbour_wins) ? last_band : band;
  assign final_distance = (state == STATE_NEIGHBOUR && !neighbour_wins) ? distance_last : distance_now;
  assign table_trim = trim_table[{divider_now, final_band}];

  // Sequencer
  state_t state_next;
  logic transition;
  logic [3:0] band_next;
  logic [4:0] trim_next;
  logic [1:0] search_bit_next;
  logic [3:0] last_band_next;
  logic [7:0] last_count_next;
  logic search_miss_next;
  logic fault_next;
  logic timed_out_next;

  always_comb begin
    state_next = state;
    transition = 1'b0;
    band_next = band;
    trim_next = trim;
    search_bit_next = search_bit;
    last_band_next = last_band;
    last_count_next = last_count;
    search_miss_next = search_miss;
    fault_next = fault;
    timed_out_next = timed_out;

    if (mode_next == MODE_POWER_DOWN) begin
      if (state != STATE_POWER_DOWN) begin
        state_next = STATE_POWER_DOWN;
        transition = 1'b1;
      end
    end else if (state == STATE_POWER_DOWN || ndiv_restart) begin
      state_next = STATE_START;
      transition = 1'b1;
    end else if (mode_next != mode && state != STATE_START) begin
      // START always runs out, since the bias must start before anything else
      transition = 1'b1;
      case (mode_next)
        MODE_HOLD: state_next = STATE_HOLD;
        MODE_BYPASS: state_next = STATE_LOAD;
        default: begin
          if (state == STATE_HOLD) state_next = STATE_ACQUIRE;
          else state_next = STATE_START;
        end
      endcase
    end else if (mode_next == MODE_BYPASS && bypass_reload && state != STATE_START) begin
      state_next = STATE_LOAD;
      transition = 1'b1;
    end else begin
      case (state)
        STATE_START: begin
          if (sequence_timer == SEQUENCE_WIDTH'(START_CYCLES - 1)) begin
            transition = 1'b1;
            case (mode_next)
              MODE_HOLD: state_next = STATE_HOLD;
              MODE_BYPASS: state_next = STATE_LOAD;
              default: state_next = STATE_SEARCH;
            endcase
          end
        end

        STATE_SEARCH: begin
          if (count_missing) begin
            state_next = STATE_START;
            transition = 1'b1;
            fault_next = 1'b1;
          end else if (measure_done) begin
            if (search_bit != 2'd0) begin
              band_next = (trial_kept ? band : band & ~trial_bit) | (trial_bit >> 1);
              search_bit_next = search_bit - 2'd1;
            end else if (trial_kept && band == 4'd15) begin
              state_next = STATE_LOAD;
              transition = 1'b1;
            end else begin
              last_band_next = band;
              last_count_next = measure_count;
              band_next = trial_kept ? band + 4'd1 : band - 4'd1;
              state_next = STATE_NEIGHBOUR;
              transition = 1'b1;
            end
          end
        end

        STATE_NEIGHBOUR: begin
          if (count_missing) begin
            state_next = STATE_START;
            transition = 1'b1;
            fault_next = 1'b1;
          end else if (measure_done) begin
            state_next = STATE_LOAD;
            transition = 1'b1;
          end
        end

        STATE_LOAD: begin
          if (sequence_timer == SEQUENCE_WIDTH'(LOAD_CYCLES - 1)) begin
            state_next = STATE_ACQUIRE;
            transition = 1'b1;
          end
        end

        STATE_ACQUIRE: begin
          if (lock_ready) begin
            state_next = STATE_LOCKED;
            transition = 1'b1;
          end else if (sequence_timer == SEQUENCE_WIDTH'(ACQUIRE_TIMEOUT - 1)) begin
            state_next = STATE_START;
            transition = 1'b1;
            timed_out_next = 1'b1;
            if (timed_out) fault_next = 1'b1;
          end
        end

        STATE_LOCKED: begin
          if (loss) begin
            if (mode == MODE_BYPASS) state_next = STATE_ACQUIRE;
            else state_next = STATE_START;
            transition = 1'b1;
          end
        end

        default: ;
      endcase
    end

    // Codes on entry
    if (transition) begin
      case (state_next)
        STATE_START: begin
          band_next = FIRST_BAND;
          trim_next = start_trim;
          search_bit_next = 2'd3;
        end

        STATE_LOAD: begin
          if (mode_next == MODE_BYPASS) begin
            band_next = band_reg_next;
            trim_next = trim_reg_next;
            search_miss_next = 1'b0;
          end else begin
            band_next = final_band;
            trim_next = table_trim;
            search_miss_next = final_distance > 8'(CAL_FAIL_COUNTS);
          end
        end

        default: ;
      endcase
    end

    // Lock ends a run of timeouts and clears the fault
    if (state_next == STATE_LOCKED) begin
      timed_out_next = 1'b0;
      fault_next = 1'b0;
    end
  end

  // A new state starts a fresh count, except where the lock monitor runs on
  assign measure_flush = transition &&
                         !(state == STATE_ACQUIRE && state_next == STATE_LOCKED) &&
                         !(state == STATE_LOCKED && state_next == STATE_HOLD);

  // Outputs are flops, so the analog controls never glitch
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_POWER_DOWN;
      sequence_timer <= '0;
      search_bit <= 2'd3;
      last_band <= FIRST_BAND;
      last_count <= 8'd0;
      count_latest <= 8'd0;
      count_good <= 1'b0;
      slip_run <= 7'd0;
      search_miss <= 1'b0;
      fault <= 1'b0;
      timed_out <= 1'b0;
      band <= FIRST_BAND;
      band_b <= ~FIRST_BAND;
      trim <= trim_reset({2'd2, FIRST_BAND});
      ndiv <= 2'd2;
      pd <= 1'b1;
      cp_en <= 1'b0;
      preset <= 1'b1;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state <= state_next;
      if (transition) sequence_timer <= '0;
      else if (state == STATE_START || state == STATE_LOAD || state == STATE_ACQUIRE)
        sequence_timer <= sequence_timer + 1'b1;
      search_bit <= search_bit_next;
      last_band <= last_band_next;
      last_count <= last_count_next;
      if (measure_done) count_latest <= measure_answered ? measure_count : 8'd0;
      search_miss <= search_miss_next;
      fault <= fault_next;
      timed_out <= timed_out_next;

      if (transition && state_next == STATE_ACQUIRE) count_good <= 1'b0;
      else if (measure_done) count_good <= count_near;

      if (!slip_sync || (transition && state_next == STATE_ACQUIRE)) slip_run <= 7'd0;
      else if (!slip_free) slip_run <= slip_run + 7'd1;

      band <= band_next;
      band_b <= ~band_next;
      trim <= trim_next;
      ndiv <= divider_next;
      pd <= state_next == STATE_POWER_DOWN;
      cp_en <= state_next == STATE_LOAD || state_next == STATE_ACQUIRE || state_next == STATE_LOCKED;
      preset <= state_next == STATE_POWER_DOWN || state_next == STATE_START ||
                state_next == STATE_SEARCH || state_next == STATE_NEIGHBOUR;
      locked <= state_next == STATE_LOCKED ||
                (state_next == STATE_HOLD && locked && !loss);
      cal_fail <= search_miss_next || fault_next;
    end
  end

  // Register reads
  always_comb begin
    case (reg_addr)
      ADDR_MODE: reg_rdata = {6'd0, mode};
      ADDR_NDIV: reg_rdata = {6'd0, ndiv_reg};
      ADDR_BAND: reg_rdata = {4'd0, band_reg};
      ADDR_TRIM: reg_rdata = {3'd0, trim_reg};
      ADDR_STATUS: reg_rdata = {fault, state, state == STATE_ACQUIRE, program_search, cal_fail, locked};
      ADDR_BAND_NOW: reg_rdata = {4'd0, band};
      ADDR_TRIM_NOW: reg_rdata = {3'd0, trim};
      ADDR_COUNT: reg_rdata = count_latest;
      ADDR_TABLE_INDEX: reg_rdata = {2'd0, table_index};
      ADDR_TABLE_DATA: reg_rdata = {3'd0, table_data};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
