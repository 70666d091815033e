`timescale 1ns / 1ps

module yanvel_sequencer #(
  parameter int PRESET_CYCLES /*verilator public*/ = 64,
  parameter int LAUNCH_CYCLES = 2,
  parameter int BLANK_CYCLES = 8,
  parameter int LOST_CYCLES = 8,
  parameter int HARMONIC_CYCLES = 4,
  parameter int WINDOW_CYCLES = 64,
  parameter int STALL_CYCLES = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        lost_cycle,
  input  logic        run,
  input  logic        force_band,
  input  logic        manual,
  input  logic [2:0]  start_band,
  input  logic [2:0]  band_override,
  input  logic        early,
  input  logic        late,
  input  logic        low,
  input  logic        high,
  input  logic        harmonic,
  input  logic        lock,
  input  logic        loss,
  output logic [2:0]  band,
  output logic        en,
  output logic        pump_en,
  output logic        preset,
  output logic        presethi,
  output logic        pfd_rst,
  output logic        launch_rst,
  output logic        cal_fail,
  output logic        live,
  output logic        abort,
  output logic        harmonic_found,
  output logic [15:0] count
);

  typedef enum logic [2:0] {
    HOLD,
    PRESET,
    LAUNCH,
    ARM,
    TRACK,
    FAIL,
    MANUAL
  } state_t;

  localparam logic [2:0] FASTEST = 3'd0;
  localparam logic [2:0] SLOWEST = 3'd7;
  localparam logic [6:0] PRESET_LAST = 7'(PRESET_CYCLES - 1);
  localparam logic [6:0] LAUNCH_LAST = 7'(LAUNCH_CYCLES - 1);
  localparam logic [3:0] BLANK_DONE = 4'(BLANK_CYCLES);
  localparam logic [3:0] LOST_LAST = 4'(LOST_CYCLES - 1);
  localparam logic [1:0] HARMONIC_LAST = 2'(HARMONIC_CYCLES - 1);
  localparam logic [5:0] WINDOW_LAST = 6'(WINDOW_CYCLES - 1);
  localparam logic [9:0] STALL_LAST = 10'(STALL_CYCLES - 1);

  state_t      state;
  state_t      state_next;
  logic [6:0]  timer;
  logic [6:0]  timer_next;
  logic [3:0]  blank;
  logic [3:0]  losses;
  logic [2:0]  band_next;
  logic [2:0]  target;
  logic [2:0]  target_next;
  logic [2:0]  search;
  logic [2:0]  fastest;
  logic [2:0]  fastest_next;
  logic [2:0]  slowest;
  logic [2:0]  slowest_next;
  logic [2:0]  slower_band;
  logic [2:0]  faster_band;
  logic        move_slower;
  logic        move_faster;
  logic        slower;
  logic        faster;
  logic        window_due;
  logic [5:0]  window_run;
  logic [1:0]  harmonic_run;
  logic [9:0]  stall;
  logic        stalled;
  logic        relocking;
  logic        relocking_next;
  logic [2:0]  wanted;
  logic        pending;
  logic        apply;
  logic        change;
  logic        maximum_delay;
  logic        maximum_delay_next;
  logic        from_start;
  logic        from_start_next;
  logic        cal_fail_next;
  logic        restart;
  logic        restart_maximum;
  logic [2:0]  restart_band;
  logic        fail;
  logic        calibration_start;
  logic        count_start;
  logic        counting;
  logic        en_next;
  logic        pump_en_next;
  logic        preset_next;
  logic        presethi_next;
  logic        pfd_rst_next;
  logic        launch_rst_next;

  // a forced band or a search result not yet in use
  assign pending = (force_band ? band_override : target) != band;

  // The search keeps the bands that can still hold the lock point between fastest and slowest,
  // and each move out of lock goes to the middle of what is left, so a search takes three band
  // moves at most. In lock the loop has drifted, and the move is to the next band.
  assign slower = high && !late;
  assign faster = low && !early;
  assign slower_band = lock ? band + 3'd1 : 3'(({1'b0, band} + {1'b0, slowest} + 4'd2) >> 1);
  assign faster_band = lock ? band - 3'd1 : 3'(({1'b0, band} + {1'b0, fastest} - 4'd1) >> 1);

  // a harmonic is taken only when it lasts, so that one disturbed reference edge is not one
  assign harmonic_found = live && harmonic && harmonic_run == HARMONIC_LAST;

  // no lock and no move for STALL_CYCLES, as when the pump cannot act in the period
  assign stalled = stall == STALL_LAST;

  // in lock the window acts only on a lasting excursion past its threshold
  assign window_due = !lock || window_run == WINDOW_LAST;

  // decisions
  always_comb begin
    state_next = state;
    timer_next = '0;
    restart = 1'b0;
    restart_maximum = 1'b0;
    restart_band = band;
    fail = 1'b0;
    calibration_start = 1'b0;
    count_start = 1'b0;
    move_slower = 1'b0;
    move_faster = 1'b0;

    if (hold) begin
      if (state != HOLD && state != FAIL) begin
        if (manual)
          state_next = MANUAL;
        else if (!run)
          state_next = HOLD;
        else if (lost_cycle && losses == LOST_LAST)
          fail = 1'b1;
        else begin
          restart = 1'b1;
          calibration_start = 1'b1;
        end
      end else if (state == HOLD && run && !manual && lost_cycle && losses == LOST_LAST)
        fail = 1'b1;
    end else if (manual) begin
      // a new forced band goes through a preset edge, and manual mode then goes on in it
      if (pending) begin
        if (state == ARM || state == TRACK || state == MANUAL)
          restart = 1'b1;
      end else if (state != MANUAL) begin
        state_next = MANUAL;
        count_start = !lock;
      end
    end else if (!run) begin
      state_next = HOLD;
    end else begin
      case (state)
        HOLD: begin
          restart = 1'b1;
          restart_band = start_band;
          calibration_start = 1'b1;
        end

        PRESET: begin
          timer_next = timer + 7'd1;
          if (timer == PRESET_LAST) begin
            state_next = LAUNCH;
            timer_next = '0;
          end
        end

        LAUNCH: begin
          timer_next = timer + 7'd1;
          if (timer == LAUNCH_LAST) begin
            state_next = ARM;
            timer_next = '0;
          end
        end

        ARM:
          if (pending)
            restart = 1'b1;
          else
            state_next = TRACK;

        // A new forced band is taken through a preset and a new calibration, in lock too. A loss of
        // lock restarts the count but not the preset, and the search goes on from the band in use.
        TRACK:
          if (pending) begin
            restart = 1'b1;
            calibration_start = 1'b1;
          end else if (live) begin
            count_start = loss;
            if (harmonic_found) begin
              // Out of lock a harmonic with low, or after a preset to the minimum-delay end, means
              // the band is too slow at its shortest. After a preset to the maximum-delay end
              // without low the band is preset once more to its minimum-delay end.
              if (lock || force_band || (!low && maximum_delay)) begin
                restart = 1'b1;
                calibration_start = lock;
              end else if (band == fastest)
                fail = 1'b1;
              else begin
                restart = 1'b1;
                restart_band = faster_band;
                move_faster = 1'b1;
              end
            end else if (stalled && !force_band) begin
              // after a loss the search starts again once, and a search that stalls fails
              if (relocking) begin
                restart = 1'b1;
                calibration_start = 1'b1;
              end else
                fail = 1'b1;
            end else if (!harmonic && !force_band && window_due && (slower || faster)) begin
              // a harmonic not yet found holds back the window flags
              if (band == (slower ? slowest : fastest)) begin
                if (!lock)
                  fail = 1'b1;
              end else begin
                restart = 1'b1;
                calibration_start = lock;
                restart_band = slower ? slower_band : faster_band;
                restart_maximum = !slower;
                move_slower = slower;
                move_faster = !slower;
              end
            end
          end

        FAIL: ;

        MANUAL:
          if (lock && !pending)
            state_next = TRACK;
          else begin
            restart = 1'b1;
            calibration_start = 1'b1;
          end

        default:
          state_next = HOLD;
      endcase
    end

    if (restart)
      state_next = PRESET;
    if (fail)
      state_next = FAIL;

    // start_band written during the first preset still takes effect
    if (restart)
      search = restart_band;
    else if (state == PRESET && from_start)
      search = start_band;
    else
      search = target;
    wanted = force_band ? band_override : search;

    // The band moves only on an edge with preset asserted before and after it, so a plate's
    // charge lands under the preset, and every move restarts the preset time so that the filter
    // settles at the new plates. A move out of tracking waits one edge in PRESET for that reason.
    apply = (state == HOLD || state == PRESET || state == LAUNCH || state == FAIL) &&
            state_next != TRACK && state_next != MANUAL;
    change = apply && wanted != band;
    if (change && (state_next == PRESET || state_next == LAUNCH || state_next == ARM)) begin
      state_next = PRESET;
      timer_next = '0;
    end
  end

  // band, preset end and failure flag
  always_comb begin
    band_next = apply ? wanted : band;
    target_next = apply ? wanted : (restart ? restart_band : target);
    maximum_delay_next = maximum_delay;
    from_start_next = from_start;
    cal_fail_next = cal_fail;

    if (restart) begin
      maximum_delay_next = restart_maximum;
      from_start_next = state == HOLD;
    end else if (state_next != PRESET)
      from_start_next = 1'b0;

    if (fail)
      cal_fail_next = 1'b1;
    else if (calibration_start)
      cal_fail_next = 1'b0;

    if (loss)
      relocking_next = 1'b1;
    else if (lock || restart || state != TRACK)
      relocking_next = 1'b0;
    else
      relocking_next = relocking;

    // the search range opens again for every new search
    fastest_next = fastest;
    slowest_next = slowest;
    if (calibration_start || lock || force_band || state == HOLD) begin
      fastest_next = FASTEST;
      slowest_next = SLOWEST;
    end
    if (move_slower)
      fastest_next = band + 3'd1;
    if (move_faster)
      slowest_next = band - 3'd1;
  end

  // outputs of the next state
  always_comb begin
    en_next = 1'b1;
    pump_en_next = 1'b0;
    preset_next = 1'b1;
    presethi_next = 1'b0;
    pfd_rst_next = 1'b1;
    launch_rst_next = 1'b0;

    case (state_next)
      HOLD: begin
        en_next = 1'b0;
        launch_rst_next = 1'b1;
      end

      PRESET: begin
        presethi_next = maximum_delay_next;
        launch_rst_next = 1'b1;
      end

      LAUNCH:
        presethi_next = maximum_delay_next;

      ARM: begin
        preset_next = 1'b0;
        pump_en_next = 1'b1;
      end

      TRACK, MANUAL: begin
        preset_next = 1'b0;
        pump_en_next = 1'b1;
        pfd_rst_next = 1'b0;
      end

      FAIL: ;

      default: begin
        en_next = 1'b0;
        launch_rst_next = 1'b1;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= HOLD;
      timer <= '0;
      target <= '0;
      band <= '0;
      maximum_delay <= 1'b0;
      from_start <= 1'b0;
      fastest <= FASTEST;
      slowest <= SLOWEST;
      relocking <= 1'b0;
      cal_fail <= 1'b0;
      en <= 1'b0;
      pump_en <= 1'b0;
      preset <= 1'b1;
      presethi <= 1'b0;
      pfd_rst <= 1'b1;
      launch_rst <= 1'b1;
    end else begin
      state <= state_next;
      timer <= timer_next;
      target <= target_next;
      band <= band_next;
      maximum_delay <= maximum_delay_next;
      from_start <= from_start_next;
      fastest <= fastest_next;
      slowest <= slowest_next;
      relocking <= relocking_next;
      cal_fail <= cal_fail_next;
      en <= en_next;
      pump_en <= pump_en_next;
      preset <= preset_next;
      presethi <= presethi_next;
      pfd_rst <= pfd_rst_next;
      launch_rst <= launch_rst_next;
    end
  end

  // flags are ignored until the detector has run for BLANK_CYCLES out of reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      blank <= '0;
    else if (pfd_rst || hold)
      blank <= '0;
    else if (blank != BLANK_DONE)
      blank <= blank + 4'd1;
  end

  assign live = blank == BLANK_DONE && !hold;
  assign abort = live && state_next != TRACK && state_next != MANUAL;

  // run lengths of a harmonic, of a window flag in lock and of a search with no lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      harmonic_run <= '0;
      window_run <= '0;
      stall <= '0;
    end else begin
      if (!live || !harmonic)
        harmonic_run <= '0;
      else if (harmonic_run != HARMONIC_LAST)
        harmonic_run <= harmonic_run + 2'd1;

      if (!live || !lock || force_band || !(slower || faster))
        window_run <= '0;
      else if (window_run != WINDOW_LAST)
        window_run <= window_run + 6'd1;

      if (!live || lock || force_band || state_next != TRACK)
        stall <= '0;
      else if (stall != STALL_LAST)
        stall <= stall + 10'd1;
    end
  end

  // A reference slower than the monitor allows raises lost in every cycle, so too many cycles
  // with lost and no lock fail the calibration rather than restart it for ever. From reset such
  // a reference never releases hold, so the cycles are counted in HOLD too once run is set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      losses <= '0;
    else if (lock || !run || manual || (state == HOLD && !hold))
      losses <= '0;
    else if (lost_cycle && losses != LOST_LAST)
      losses <= losses + 4'd1;
  end

  // cycles to lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      counting <= 1'b0;
    end else if (calibration_start || count_start) begin
      count <= '0;
      counting <= 1'b1;
    end else if (counting) begin
      if (lock || state_next == HOLD || state_next == FAIL)
        counting <= 1'b0;
      else if (count != 16'hffff)
        count <= count + 16'd1;
    end
  end

endmodule
