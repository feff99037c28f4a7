// Sequencer: band search, comparator tracking, lock detection and standby.
module dll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       standby_pin,
  input  logic       standby_sync,
  input  logic       comp_sync,
  input  logic [2:0] guard_sync,
  input  logic [5:0] threshold,
  input  logic       boost_disable,
  input  logic       preload_armed,
  input  logic [2:0] preload_band,
  input  logic [5:0] preload_code,
  input  logic       duty_moving,        // a duty code is stepping toward its target
  output logic       preload_taken,
  output logic [2:0] band,
  output logic [5:0] code,
  output logic       boost,
  output logic       dac_en,
  output logic       preset,
  output logic       cp_en,
  output logic       bias_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       searching
);

  // SEQUENCE COUNTS IN CLK_CTRL CYCLES
  // A wake leaves the synchroniser on the second edge of the restarted clock and is seen
  // on the third. Preset then falls on the fifth edge, 33 ns after the restart at 600 MHz,
  // which covers the bias (20 ns) and the follower (10 ns) as both start with the pin.
  localparam int START_CYCLES   = 5;   // bias and follower from reset, 33 ns at 600 MHz
  localparam int WAKE_CYCLES    = 2;   // bias and follower after the synchroniser
  localparam int PRESET_CYCLES  = 2;   // follower from the old vctl on a band step
  localparam int RELEASE_CYCLES = 1;   // follower off before the PFD is released
  localparam int BOOST_CYCLES   = 12;  // 48 reference cycles, past the bias wake at the slow corner

  // TRACKING AND LOCK RULES
  // The comparator answers for a code four cycles after it is set (DAC, comparator clock
  // and two synchroniser flops), so the tracker steps once every four cycles. Stepping
  // every cycle would overshoot by three codes and never meet the lock rule.
  localparam int TRACK_CYCLES    = 4;
  localparam int WINDOW_CYCLES   = 16;
  localparam int LOCK_WINDOWS    = 4;
  localparam int LOCK_SPAN       = 1;   // code spread allowed while lock is declared
  localparam int LOSS_SPAN       = 3;   // code step from the lock reference that loses lock
  localparam int RANGE_DECISIONS = 8;   // answers pushing past an end of the code range
  localparam int MAX_RESTARTS    = 4;   // restarts without a lock before cal_fail
  localparam int FOLLOW_CYCLES   = 16;  // lock reference kept on the code after a duty step
  localparam logic [5:0] FAIL_CODE = 6'd57;   // x of about 0.9 in band 7
  localparam logic [2:0] TOP_BAND  = 3'd7;

  typedef enum logic [2:0] {
    S_PRESET,
    S_RELEASE,
    S_TRACK,
    S_LOCKED,
    S_FAIL,
    S_SLEEP,
    S_WAKE
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [3:0] boost_count;
  logic       asleep;
  logic       waking;

  logic [1:0] track_count;
  logic [3:0] window_count;
  logic [2:0] stable_windows;
  logic [3:0] range_count;
  logic [5:0] lock_reference;
  logic       guard_bad_last;
  logic       guard_seen_bad;
  logic [2:0] restarts;                 // since reset or the last lock
  logic [3:0] follow_count;
  logic       following;

  // TRACKER STEP
  logic       decision;
  logic       window_end;
  logic       pinned;
  logic [5:0] next_code;
  logic       guard_bad;
  logic       guard_fail;
  logic       held_low;
  logic       held_high;
  logic [6:0] distance;
  logic       restart;
  logic       fail;
  logic       step;

  always_comb begin
    decision   = (track_count == 2'd0);
    window_end = (window_count == 4'd0);
    pinned     = (comp_sync && code == 6'd63) || (!comp_sync && code == 6'd0);
    next_code  = code;
    if (decision && comp_sync && code != 6'd63)
      next_code = code + 6'd1;
    else if (decision && !comp_sync && code != 6'd0)
      next_code = code - 6'd1;

    guard_bad    = (guard_sync != 3'b000);
    guard_fail   = guard_bad && guard_bad_last;
    held_low     = decision && pinned && !comp_sync && (range_count >= 4'(RANGE_DECISIONS - 1));
    held_high    = decision && pinned && comp_sync && (range_count >= 4'(RANGE_DECISIONS - 1));

    // A wrong guard pattern twice (harmonic lock) or a code held at an end of its range
    // restarts the search from vlo. Band steps and cal_fail belong to the search alone.
    restart = (state != S_FAIL) && (guard_fail || held_low || (held_high && !searching));
    fail    = (state == S_TRACK) && searching && band == TOP_BAND &&
              (next_code > FAIL_CODE || held_high);
    step    = (state == S_TRACK) && searching && band != TOP_BAND &&
              (next_code > threshold || held_high);

    if (next_code > lock_reference)
      distance = {1'b0, next_code} - {1'b0, lock_reference};
    else
      distance = {1'b0, lock_reference} - {1'b0, next_code};
  end

  // DUTY STEPS WHILE LOCKED
  // A duty code moves ph4 by up to 63 codes at one code a cycle, which takes vctl several
  // DAC LSB further than the reference's drift step follows. While a code moves, and for
  // FOLLOW_CYCLES after, the reference therefore follows the code at every decision and a
  // fast change does not end lock. A guard failure or a code held at an end still does.
  assign following = duty_moving || follow_count != 4'd0;

  // STANDBY GATE
  // bias_en must rise with the pin itself because clk_ctrl stops while the bias is off.
  // asleep only changes on a clock edge and the pin only matters while asleep is set, so
  // the gate cannot glitch low on a wake.
  assign bias_en = ~(asleep & standby_pin);
  assign dac_en  = bias_en;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_PRESET;
      count          <= 3'(START_CYCLES - 1);
      band           <= 3'd0;
      code           <= 6'd0;
      preset         <= 1'b1;
      cp_en          <= 1'b0;
      boost          <= 1'b0;
      boost_count    <= 4'd0;
      asleep         <= 1'b0;
      waking         <= 1'b0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      searching      <= 1'b1;
      preload_taken  <= 1'b0;
      track_count    <= 2'(TRACK_CYCLES - 1);
      window_count   <= 4'(WINDOW_CYCLES - 1);
      stable_windows <= 3'd0;
      range_count    <= 4'd0;
      lock_reference <= 6'd0;
      guard_bad_last <= 1'b0;
      guard_seen_bad <= 1'b0;
      restarts       <= 3'd0;
      follow_count   <= 4'd0;
    end else begin
      preload_taken <= 1'b0;

      if (duty_moving)
        follow_count <= 4'(FOLLOW_CYCLES - 1);
      else if (follow_count != 4'd0)
        follow_count <= follow_count - 4'd1;

      // Boost timer
      if (boost_count != 4'd0) begin
        boost_count <= boost_count - 4'd1;
        if (boost_count == 4'd1)
          boost <= 1'b0;
      end

      // Tracker timers
      if (cp_en) begin
        track_count  <= decision ? 2'(TRACK_CYCLES - 1) : track_count - 2'd1;
        window_count <= window_end ? 4'(WINDOW_CYCLES - 1) : window_count - 4'd1;
      end else begin
        track_count  <= 2'(TRACK_CYCLES - 1);
        window_count <= 4'(WINDOW_CYCLES - 1);
      end

      if (standby_sync && state != S_SLEEP) begin
        // Save: band and code stay on the outputs while everything else is off
        state       <= S_SLEEP;
        asleep      <= 1'b1;
        preset      <= 1'b1;
        cp_en       <= 1'b0;
        boost       <= 1'b0;
        boost_count <= 4'd0;
        locked      <= 1'b0;
      end else begin
        case (state)

          S_PRESET, S_WAKE: begin
            if (count == 3'd0) begin
              preset <= 1'b0;
              count  <= 3'(RELEASE_CYCLES - 1);
              state  <= S_RELEASE;
            end else begin
              count <= count - 3'd1;
            end
          end

          S_RELEASE: begin
            if (count == 3'd0) begin
              cp_en          <= 1'b1;
              if (cal_fail)
                state <= S_FAIL;
              else
                state <= S_TRACK;
              stable_windows <= 3'd0;
              range_count    <= 4'd0;
              lock_reference <= code;
              guard_bad_last <= 1'b0;
              guard_seen_bad <= 1'b0;
              waking         <= 1'b0;
              if (waking && !boost_disable) begin
                boost       <= 1'b1;
                boost_count <= 4'(BOOST_CYCLES);
              end
            end else begin
              count <= count - 3'd1;
            end
          end

          S_TRACK, S_LOCKED, S_FAIL: begin
            code           <= next_code;
            guard_bad_last <= guard_bad;
            if (decision && !pinned)
              range_count <= 4'd0;
            else if (decision && range_count != 4'hf)
              range_count <= range_count + 4'd1;

            // A search that keeps restarting without a lock (no ph4 edges, a comparator stuck
            // low, a line longer than half a period at its shortest delay) ends in cal_fail.
            if (restart && restarts == 3'(MAX_RESTARTS)) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else if (restart) begin
              restarts  <= restarts + 3'd1;
              state     <= S_PRESET;
              count     <= 3'(PRESET_CYCLES - 1);
              band      <= 3'd0;
              code      <= 6'd0;
              preset    <= 1'b1;
              cp_en     <= 1'b0;
              boost     <= 1'b0;
              boost_count <= 4'd0;
              locked    <= 1'b0;
              cal_fail  <= 1'b0;
              searching <= 1'b1;
            end else if (fail) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else if (step) begin
              state  <= S_PRESET;
              count  <= 3'(PRESET_CYCLES - 1);
              band   <= band + 3'd1;
              code   <= 6'd0;
              preset <= 1'b1;
              cp_en  <= 1'b0;
            end else if (state == S_TRACK) begin
              // Lock detection
              guard_seen_bad <= guard_seen_bad | guard_bad;
              // A new reference starts a new window, so lock always takes four whole windows
              if (distance > 7'(LOCK_SPAN) || (decision && pinned)) begin
                lock_reference <= next_code;
                stable_windows <= 3'd0;
                window_count   <= 4'(WINDOW_CYCLES - 1);
              end else if (window_end) begin
                guard_seen_bad <= 1'b0;
                if (guard_seen_bad || guard_bad) begin
                  stable_windows <= 3'd0;
                end else if (stable_windows == 3'(LOCK_WINDOWS - 1)) begin
                  state     <= S_LOCKED;
                  locked    <= 1'b1;
                  searching <= 1'b0;
                  restarts  <= 3'd0;
                end else begin
                  stable_windows <= stable_windows + 3'd1;
                end
              end
            end else if (state == S_LOCKED) begin
              // Loss of lock on a fast code change; the reference follows slow drift
              if (distance > 7'(LOSS_SPAN) && !following) begin
                state          <= S_TRACK;
                locked         <= 1'b0;
                stable_windows <= 3'd0;
                lock_reference <= next_code;
                window_count   <= 4'(WINDOW_CYCLES - 1);
                guard_seen_bad <= 1'b0;
              end else if ((following ? decision : window_end) && distance > 7'(LOCK_SPAN)) begin
                lock_reference <= (next_code > lock_reference) ? lock_reference + 6'd1
                                                               : lock_reference - 6'd1;
              end
            end
          end

          S_SLEEP: begin
            if (preload_armed) begin
              band          <= preload_band;
              code          <= preload_code;
              searching     <= 1'b0;
              preload_taken <= 1'b1;
            end
            if (!standby_sync) begin
              asleep <= 1'b0;
              waking <= 1'b1;
              count  <= 3'(WAKE_CYCLES - 1);
              state  <= S_WAKE;
            end
          end

          default: begin
            state  <= S_PRESET;
            preset <= 1'b1;
            cp_en  <= 1'b0;
          end

        endcase
      end
    end
  end

endmodule
