`timescale 1ps / 1fs

module pll_sequencer #(
  // C1 is 70 pF (84 pF at ss) and the preset buffer gives at least 50 uA, so
  // a 0.1 V tap step settles to 2 mV in 0.3 us
  parameter int TAP_PRESET_CYCLES = 75,
  // 0.25 V to 0.45 V, and from the loop's control voltage back to 0.35 V
  parameter int WIDE_PRESET_CYCLES = 100,
  parameter int RETURN_PRESET_CYCLES = 100,
  // C1 from a rail (0 V or 0.7 V) to 0.35 V slews for 0.35 V * 84 pF / 50 uA
  // = 0.59 us (147 cycles) at ss, and then settles as a tap step does; used
  // at a cold start, after a lost lock and from HALT, where VCTRL can sit at
  // a rail
  parameter int RAIL_PRESET_CYCLES = 200,
  // ring, divide-by-eight and the gray crossing after a band change
  parameter int BAND_SETTLE_CYCLES = 8,
  // 200 us from closing the loop or loading a word
  parameter int LOCK_TIMEOUT_CYCLES = 50000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        recalibrate,
  input  logic        word_pending,
  input  logic        word_accepted,
  input  logic        word_refused,
  input  logic [2:0]  word_s,
  input  logic [6:0]  word_r,
  output logic        word_take,
  output logic        window_enable,
  output logic        window_start,
  output logic [12:0] window_cycles,
  input  logic        window_done,
  input  logic [13:0] window_count,
  output logic        band_write,
  output logic        gain_write,
  output logic [4:0]  write_index,
  output logic [10:0] write_data,
  output logic        pick_start,
  output logic        pick_check,
  input  logic        pick_done,
  input  logic [4:0]  pick_band,
  input  logic [1:0]  pick_tap,
  input  logic        pick_out_of_reach,
  input  logic        pick_keep,
  output logic        trim_start,
  input  logic        trim_done,
  input  logic [3:0]  trim_code,
  input  logic        trim_out_of_range,
  output logic        cold_start,
  output logic        ratio_start,
  output logic [10:0] measured,
  input  logic        ratio_done,
  output logic        word_request,
  output logic [2:0]  target_s,
  output logic [6:0]  target_r,
  output logic [5:0]  turns,
  input  logic        word_ready,
  output logic        lock_enable,
  output logic        lock_restart,
  input  logic        lock_locked,
  input  logic        lock_lost,
  output logic        bias_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic        loop_closed,
  output logic [4:0]  band,
  output logic [3:0]  trim,
  output logic        locked,
  output logic        calibrated,
  output logic        busy,
  output logic [2:0]  error,
  output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    OFF         = 4'd0,
    COLD_PRESET = 4'd1,
    BAND_SCAN   = 4'd2,
    GAIN_SCAN   = 4'd3,
    PICK        = 4'd4,
    TRIM        = 4'd5,
    TAP         = 4'd6,
    ACQUIRE     = 4'd7,
    TRACK       = 4'd8,
    REOPEN      = 4'd9,
    REMEASURE   = 4'd10,
    RESCALE     = 4'd11,
    RELOAD      = 4'd12,
    HALT        = 4'd13,
    CONFIRM     = 4'd14
  } state_t;

  localparam logic [2:0] NO_ERROR = 3'd0;
  localparam logic [2:0] NO_BAND  = 3'd1;
  localparam logic [2:0] NO_TRIM  = 3'd2;
  localparam logic [2:0] REFUSED  = 3'd3;
  localparam logic [2:0] NO_LOCK  = 3'd4;

  localparam logic [1:0] TAP_LOW  = 2'd0;
  localparam logic [1:0] TAP_MID  = 2'd1;
  localparam logic [1:0] TAP_HIGH = 2'd2;

  localparam logic [12:0] BAND_WINDOW = 13'd256;
  localparam logic [12:0] GAIN_WINDOW = 13'd2048;

  state_t      state;
  logic [1:0]  step, next_tap;
  logic [15:0] timer;
  logic        second, tracked, recovering, scaled;
  logic [4:0]  fresh_band;
  logic [13:0] first_count;

  assign state_code   = state;
  assign turns        = 6'(7'd5 - target_r);
  assign lock_enable  = loop_closed;
  assign lock_restart = loop_closed && (word_pending || state == PICK || state == RELOAD);
  assign locked       = state == TRACK && !word_pending;
  assign busy         = state != OFF && (!(state == TRACK || state == HALT) || word_pending);

  // Windows count CNTCLK edges, both rising and falling, so a band entry
  // carries a half count at no cost in time.
  function automatic logic [10:0] held(logic [13:0] edges);
    return edges > 14'd2047 ? 11'd2047 : edges[10:0];
  endfunction

  // gain over the two gain-scan windows, the 0.45 V count less the 0.25 V
  // one, rounded to whole counts
  logic signed [15:0] rise;
  logic [13:0]        rise_counts;

  assign rise = preset_sel == TAP_HIGH ? 16'(window_count) - 16'(first_count)
                                       : 16'(first_count) - 16'(window_count);
  assign rise_counts = 14'((rise + 16'sd1) >>> 1);

  function automatic logic [15:0] preset_wait(logic [1:0] from, logic [1:0] to);
    if (from == to)                           return 16'd0;
    else if (from == TAP_MID || to == TAP_MID) return 16'(TAP_PRESET_CYCLES);
    else                                      return 16'(WIDE_PRESET_CYCLES);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      step          <= '0;
      timer         <= '0;
      second        <= 1'b0;
      tracked       <= 1'b0;
      recovering    <= 1'b0;
      scaled        <= 1'b0;
      fresh_band    <= '0;
      first_count   <= '0;
      next_tap      <= TAP_MID;
      word_take     <= 1'b0;
      window_enable <= 1'b0;
      window_start  <= 1'b0;
      window_cycles <= BAND_WINDOW;
      band_write    <= 1'b0;
      gain_write    <= 1'b0;
      write_index   <= '0;
      write_data    <= '0;
      pick_start    <= 1'b0;
      pick_check    <= 1'b0;
      trim_start    <= 1'b0;
      cold_start    <= 1'b0;
      ratio_start   <= 1'b0;
      measured      <= '0;
      word_request  <= 1'b0;
      target_s      <= 3'd5;
      target_r      <= 7'b1101101;
      bias_en       <= 1'b0;
      preset_en     <= 1'b0;
      preset_sel    <= TAP_MID;
      loop_closed   <= 1'b0;
      band          <= '0;
      trim          <= 4'd8;
      calibrated    <= 1'b0;
      error         <= NO_ERROR;
    end else begin
      word_take    <= 1'b0;
      window_start <= 1'b0;
      band_write   <= 1'b0;
      gain_write   <= 1'b0;
      pick_start   <= 1'b0;
      pick_check   <= 1'b0;
      trim_start   <= 1'b0;
      cold_start   <= 1'b0;
      ratio_start  <= 1'b0;
      word_request <= 1'b0;

      if (timer != '0) timer <= timer - 1'b1;

      // a refusal in HALT leaves the code that stopped the sequencer
      if (word_accepted)                      error <= NO_ERROR;
      else if (word_refused && state != HALT) error <= REFUSED;

      if (!enable) begin
        state         <= OFF;
        bias_en       <= 1'b0;
        preset_en     <= 1'b0;
        loop_closed   <= 1'b0;
        window_enable <= 1'b0;
        calibrated    <= 1'b0;

      // Cold start: bias on, detector held, C1 preset to 0.35 V. The
      // calibration window is stopped, so a count it was taking is dropped.
      end else if (recalibrate || state == OFF) begin
        state         <= COLD_PRESET;
        bias_en       <= 1'b1;
        preset_en     <= 1'b1;
        preset_sel    <= TAP_MID;
        loop_closed   <= 1'b0;
        window_enable <= 1'b0;
        calibrated    <= 1'b0;
        band          <= '0;
        step          <= '0;
        recovering    <= 1'b0;
        scaled        <= 1'b0;
        cold_start    <= 1'b1;
        timer         <= 16'(RAIL_PRESET_CYCLES);
        if (!word_refused) error <= NO_ERROR;

      end else begin
        case (state)
          COLD_PRESET: begin
            if (timer == '0) begin
              state         <= BAND_SCAN;
              window_enable <= 1'b1;
            end
          end

          // band table, every band at 0.35 V over 256 cycles
          BAND_SCAN: begin
            if (step == 2'd0) begin
              if (timer == '0) begin
                window_start  <= 1'b1;
                window_cycles <= BAND_WINDOW;
                step          <= 2'd1;
              end
            end else if (window_done) begin
              band_write  <= 1'b1;
              write_index <= band;
              write_data  <= held(window_count);
              step        <= 2'd0;
              if (band == 5'd31) begin
                state      <= GAIN_SCAN;
                band       <= '0;
                preset_sel <= TAP_LOW;
                second     <= 1'b0;
                timer      <= 16'(TAP_PRESET_CYCLES);
              end else begin
                band  <= band + 1'b1;
                timer <= 16'(BAND_SETTLE_CYCLES);
              end
            end
          end

          // gain table, every band at both outer taps over 2048 cycles each;
          // the tap order alternates so that a band change needs no preset
          GAIN_SCAN: begin
            if (step == 2'd0) begin
              if (timer == '0) begin
                window_start  <= 1'b1;
                window_cycles <= GAIN_WINDOW;
                step          <= 2'd1;
              end
            end else if (window_done) begin
              step <= 2'd0;
              if (!second) begin
                first_count <= window_count;
                second      <= 1'b1;
                preset_sel  <= preset_sel == TAP_LOW ? TAP_HIGH : TAP_LOW;
                timer       <= 16'(WIDE_PRESET_CYCLES);
              end else begin
                gain_write  <= 1'b1;
                write_index <= band;
                write_data  <= rise < 0 ? 11'd0 : {1'b0, rise_counts > 14'd1023 ? 10'd1023 : rise_counts[9:0]};
                second      <= 1'b0;
                if (band == 5'd31) begin
                  calibrated <= 1'b1;
                  state      <= PICK;
                end else begin
                  band  <= band + 1'b1;
                  timer <= 16'(BAND_SETTLE_CYCLES);
                end
              end
            end
          end

          // With the loop closed only the present band is tested: it is kept
          // if its own entries place the target within 0.23 to 0.47 V. With
          // the loop open every band is searched.
          PICK: begin
            case (step)
              2'd0: begin
                word_take <= 1'b1;
                target_s  <= word_s;
                target_r  <= word_r;
                step      <= 2'd1;
                if (word_pending) recovering <= 1'b0;
              end
              2'd1: begin
                pick_check <= loop_closed;
                pick_start <= !loop_closed;
                step       <= 2'd2;
              end
              default: begin
                if (pick_done) begin
                  step <= 2'd0;
                  if (loop_closed) begin
                    if (pick_keep) begin
                      state <= RELOAD;
                    end else begin
                      state       <= REOPEN;
                      loop_closed <= 1'b0;
                      preset_en   <= 1'b1;
                      preset_sel  <= TAP_MID;
                      timer       <= tracked ? 16'(RETURN_PRESET_CYCLES) : 16'(RAIL_PRESET_CYCLES);
                    end
                  end else if (pick_out_of_reach) begin
                    state      <= HALT;
                    error      <= NO_BAND;
                    preset_sel <= TAP_MID;
                  end else if (scaled && pick_band != fresh_band) begin
                    state      <= CONFIRM;
                    band       <= pick_band;
                    preset_sel <= TAP_MID;
                    timer      <= preset_sel == TAP_MID ? 16'(BAND_SETTLE_CYCLES) : 16'(TAP_PRESET_CYCLES);
                  end else begin
                    state    <= TRIM;
                    band     <= pick_band;
                    next_tap <= pick_tap;
                  end
                end
              end
            endcase
          end

          // A new band's place after a rescale is only an estimate: it is
          // measured at 0.35 V and sets the scale before the tap is chosen.
          CONFIRM: begin
            case (step)
              2'd0: begin
                if (timer == '0) begin
                  window_start  <= 1'b1;
                  window_cycles <= BAND_WINDOW;
                  step          <= 2'd1;
                end
              end
              2'd1: begin
                if (window_done) begin
                  measured    <= held(window_count);
                  ratio_start <= 1'b1;
                  fresh_band  <= band;
                  step        <= 2'd2;
                end
              end
              2'd2: begin
                if (ratio_done) begin
                  pick_check <= 1'b1;
                  step       <= 2'd3;
                end
              end
              default: begin
                if (pick_done) begin
                  step <= 2'd0;
                  if (pick_out_of_reach) begin
                    state <= HALT;
                    error <= NO_BAND;
                  end else begin
                    state    <= TRIM;
                    next_tap <= pick_tap;
                  end
                end
              end
            endcase
          end

          TRIM: begin
            if (step == 2'd0) begin
              trim_start <= 1'b1;
              step       <= 2'd1;
            end else if (trim_done) begin
              step <= 2'd0;
              if (trim_out_of_range) begin
                state      <= HALT;
                error      <= NO_TRIM;
                preset_sel <= TAP_MID;
              end else begin
                state        <= TAP;
                trim         <= trim_code;
                preset_sel   <= next_tap;
                timer        <= preset_wait(preset_sel, next_tap);
                word_request <= 1'b1;
              end
            end
          end

          // C1 at the predicted tap and the word in the EBRM, then close the loop
          TAP: begin
            if (timer == '0 && word_ready && !word_request) begin
              if (word_pending) begin
                state <= PICK;
              end else begin
                state       <= ACQUIRE;
                loop_closed <= 1'b1;
                preset_en   <= 1'b0;
                timer       <= 16'(LOCK_TIMEOUT_CYCLES);
              end
            end
          end

          // A loss before lock is declared starts one recovery; a second
          // loss without a lock between them stops with ERROR 4.
          ACQUIRE: begin
            if (word_pending) begin
              state   <= PICK;
              tracked <= 1'b0;
            end else if (lock_locked) begin
              state      <= TRACK;
              recovering <= 1'b0;
              // a lock clears every error but a refusal, which can only have
              // come after the locking word was accepted
              if (error != REFUSED && !word_refused) error <= NO_ERROR;
            end else if (timer == '0 || (lock_lost && recovering)) begin
              state       <= HALT;
              error       <= NO_LOCK;
              loop_closed <= 1'b0;
              preset_en   <= 1'b1;
              preset_sel  <= TAP_MID;
            end else if (lock_lost) begin
              state       <= REOPEN;
              recovering  <= 1'b1;
              loop_closed <= 1'b0;
              preset_en   <= 1'b1;
              preset_sel  <= TAP_MID;
              timer       <= 16'(RAIL_PRESET_CYCLES);
            end
          end

          TRACK: begin
            if (word_pending) begin
              state   <= PICK;
              tracked <= 1'b1;
            end else if (lock_lost) begin
              state       <= REOPEN;
              recovering  <= 1'b1;
              loop_closed <= 1'b0;
              preset_en   <= 1'b1;
              preset_sel  <= TAP_MID;
              timer       <= 16'(RAIL_PRESET_CYCLES);
            end
          end

          // present band at 0.35 V, whose calibrated entry over the new count
          // sets the scale
          REOPEN: begin
            if (timer == '0) begin
              state <= REMEASURE;
              step  <= 2'd0;
            end
          end

          REMEASURE: begin
            if (step == 2'd0) begin
              window_start  <= 1'b1;
              window_cycles <= BAND_WINDOW;
              step          <= 2'd1;
            end else if (window_done) begin
              measured    <= held(window_count);
              ratio_start <= 1'b1;
              state       <= RESCALE;
              step        <= 2'd0;
            end
          end

          RESCALE: begin
            if (ratio_done) begin
              state      <= PICK;
              step       <= 2'd0;
              scaled     <= 1'b1;
              fresh_band <= band;
            end
          end

          // kept band: trim for the new N, then the word, with the loop closed
          RELOAD: begin
            case (step)
              2'd0: begin
                trim_start <= 1'b1;
                step       <= 2'd1;
              end
              2'd1: begin
                if (trim_done) begin
                  if (trim_out_of_range) begin
                    state       <= HALT;
                    error       <= NO_TRIM;
                    step        <= 2'd0;
                    loop_closed <= 1'b0;
                    preset_en   <= 1'b1;
                    preset_sel  <= TAP_MID;
                  end else begin
                    trim         <= trim_code;
                    word_request <= 1'b1;
                    step         <= 2'd2;
                  end
                end
              end
              default: begin
                if (word_ready && !word_request) begin
                  state <= ACQUIRE;
                  step  <= 2'd0;
                  timer <= 16'(LOCK_TIMEOUT_CYCLES);
                end
              end
            endcase
          end

          // stopped with the loop open until the next word
          HALT: begin
            if (word_pending) begin
              state <= REOPEN;
              timer <= 16'(RAIL_PRESET_CYCLES);
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
