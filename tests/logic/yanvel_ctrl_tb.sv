`timescale 1ns / 1ps

module yanvel_ctrl_tb;

  localparam real HALF_PERIOD = 6.25;

  // edges after reset release, from the sequencer's stated counts
  localparam int START_EDGE = 3;
  localparam int PRESET_CYCLES = 64;
  localparam int LAUNCH_CYCLES = 2;
  localparam int BLANK_CYCLES = 8;
  localparam int LAUNCH_EDGE = START_EDGE + PRESET_CYCLES;
  localparam int PUMP_EDGE = LAUNCH_EDGE + LAUNCH_CYCLES;
  localparam int DETECTOR_EDGE = PUMP_EDGE + 1;
  localparam int FIRST_DECISION = DETECTOR_EDGE + BLANK_CYCLES + 1;
  localparam int LOCK_COUNT = 32;
  localparam int LOSS_CYCLES = 128;
  localparam int HARMONIC_CYCLES = 4;
  localparam int WINDOW_CYCLES = 64;
  localparam int STALL_CYCLES = 1024;

  // from a restart edge to the first edge that acts on a flag, and the same for a band move,
  // whose band changes one edge after the preset rises
  localparam int RESTART_TO_LIVE = FIRST_DECISION - START_EDGE;
  localparam int MOVE_TO_LIVE = RESTART_TO_LIVE + 1;

  logic        clk;
  logic        rst_n;
  logic        early;
  logic        late;
  logic        low;
  logic        high;
  logic        harmonic;
  logic        lost;
  logic        reg_we;
  logic        reg_re;
  logic [4:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;
  logic [2:0]  band;
  logic        en;
  logic        pump_en;
  logic        preset;
  logic        presethi;
  logic        pfd_rst;
  logic        launch_rst;
  logic        lock;
  logic        cal_fail;
  logic [59:0] trim_rise;
  logic [59:0] trim_fall;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int unguarded_moves = 0;
  string current = "";

  yanvel_ctrl dut (.*);

  // checking
  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %s (edge %0d)", current, what, edges);
    end
  endtask

  task automatic begin_case(input string name);
    current = name;
    $display("case %s", name);
  endtask

  // stimulus, counting every band move without preset on both sides of its edge
  task automatic tick(input int n = 1);
    logic [2:0] band_before;
    logic       preset_before;

    repeat (n) begin
      #(HALF_PERIOD);
      band_before = band;
      preset_before = preset;
      clk = 1'b1;
      edges++;
      #(HALF_PERIOD) clk = 1'b0;
      if (band != band_before && !(preset_before && preset)) begin
        unguarded_moves++;
        $display("band %0d to %0d outside preset in %s (edge %0d)", band_before, band, current, edges);
      end
    end
  endtask

  task automatic flags(input logic e, input logic l, input logic lo, input logic hi, input logic h);
    early = e;
    late = l;
    low = lo;
    high = hi;
    harmonic = h;
  endtask

  task automatic reset();
    clk = 1'b0;
    rst_n = 1'b0;
    flags(0, 0, 0, 0, 0);
    lost = 1'b0;
    reg_we = 1'b0;
    reg_re = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    #(HALF_PERIOD);
    rst_n = 1'b1;
    #(HALF_PERIOD);
    edges = 0;
  endtask

  task automatic write(input logic [4:0] address, input logic [7:0] data);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    tick();
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [4:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // a read with the strobe, which clears the sticky status bits
  task automatic read_clear(input logic [4:0] address, output logic [7:0] data);
    read(address, data);
    reg_re = 1'b1;
    tick();
    reg_re = 1'b0;
  endtask

  task automatic run_to(input int edge_number);
    while (edges < edge_number)
      tick();
  endtask

  task automatic wait_lock(input int limit, output int at);
    at = -1;
    repeat (limit) begin
      tick();
      if (lock) begin
        at = edges;
        break;
      end
    end
  endtask

  // edges until preset rises, or -1
  task automatic wait_preset(input int limit, output int at);
    at = -1;
    repeat (limit) begin
      tick();
      if (preset) begin
        at = edges;
        break;
      end
    end
  endtask

  function automatic bit restarting(input logic maximum);
    return preset && presethi == maximum && launch_rst && pfd_rst && !pump_en;
  endfunction

  function automatic bit tracking();
    return en && pump_en && !preset && !presethi && !pfd_rst && !launch_rst;
  endfunction

  task automatic read_count(output int value);
    logic [7:0] low_byte;
    logic [7:0] high_byte;
    read(3'd5, low_byte);
    read(3'd6, high_byte);
    value = {high_byte, low_byte};
  endtask

  // run cleared and set after a calibration failure
  task automatic rerun();
    write(3'd0, 8'h00);
    tick();
    write(3'd0, 8'h01);
    tick();
    check(!cal_fail && restarting(1'b0), "run cleared and set starts a new calibration");
  endtask

  // start from reset at a band, to the first edge that acts on a flag
  task automatic start_at(input logic [2:0] start);
    reset();
    write(3'd1, {5'd0, start});
    run_to(FIRST_DECISION - 1);
  endtask

  // start-up order
  task automatic case_startup();
    int en_edge = -1;
    int launch_edge = -1;
    int preset_edge = -1;
    int pump_edge = -1;
    int detector_edge = -1;
    bit presethi_seen = 0;
    bit preset_early = 0;

    begin_case("startup");
    reset();
    check(!en && launch_rst && pfd_rst && preset && !presethi && !pump_en, "reset state");
    check(!lock && !cal_fail && band == 3'd0, "reset lock, failure and band");

    while (edges < DETECTOR_EDGE + 4) begin
      tick();
      if (en && en_edge < 0) en_edge = edges;
      if (!launch_rst && launch_edge < 0) launch_edge = edges;
      if (!preset && preset_edge < 0) preset_edge = edges;
      if (pump_en && pump_edge < 0) pump_edge = edges;
      if (!pfd_rst && detector_edge < 0) detector_edge = edges;
      if (presethi) presethi_seen = 1;
      if (!preset && launch_rst) preset_early = 1;
    end

    check(en_edge == START_EDGE, $sformatf("en rises at edge %0d", en_edge));
    check(launch_edge == LAUNCH_EDGE, $sformatf("launch_rst falls at edge %0d", launch_edge));
    check(preset_edge == PUMP_EDGE, $sformatf("preset falls at edge %0d", preset_edge));
    check(pump_edge == PUMP_EDGE, $sformatf("pump_en rises at edge %0d", pump_edge));
    check(detector_edge == DETECTOR_EDGE, $sformatf("pfd_rst falls at edge %0d", detector_edge));
    check(!presethi_seen, "presethi stays low at start-up");
    check(!preset_early, "preset held while the launcher is in reset");
    check(tracking(), "tracking after start-up");
  endtask

  // lock after the count, and the count register
  task automatic case_lock();
    int at;
    int count;

    begin_case("lock");
    reset();
    run_to(FIRST_DECISION + LOCK_COUNT - 2);
    check(!lock, "no lock one cycle early");
    tick();
    check(lock, "lock after the 32nd clean cycle");
    check(edges == FIRST_DECISION + LOCK_COUNT - 1, $sformatf("lock at edge %0d", edges));
    read_count(count);
    check(count == FIRST_DECISION + LOCK_COUNT - 1 - START_EDGE, $sformatf("count register %0d", count));
    tick(10);
    read_count(count);
    check(count == FIRST_DECISION + LOCK_COUNT - 1 - START_EDGE, "count frozen in lock");

    // a bad cycle restarts the run
    reset();
    run_to(FIRST_DECISION + 9);
    early = 1'b1;
    tick();
    early = 1'b0;
    wait_lock(200, at);
    check(at == FIRST_DECISION + 10 + 2 + LOCK_COUNT, $sformatf("lock after an early cycle at edge %0d", at));

    // programmed count, and 0 acting as 1
    reset();
    write(3'd3, 8'd5);
    wait_lock(200, at);
    check(at == FIRST_DECISION + 4, $sformatf("lock_count 5 locks at edge %0d", at));
    reset();
    write(3'd3, 8'd0);
    wait_lock(200, at);
    check(at == FIRST_DECISION, $sformatf("lock_count 0 locks at edge %0d", at));
  endtask

  // loss after a sustained error, with no preset
  task automatic case_loss();
    int at;
    int count;
    logic [7:0] status;

    begin_case("loss");
    start_at(3'd4);
    wait_lock(100, at);
    check(lock, "locked");
    read_clear(3'd4, status);
    read(3'd4, status);
    check(status[1] == 1'b0, "no loss of lock before the bad cycles");

    // a pull-in of 100 bad cycles is tolerated, and clean cycles count it down
    late = 1'b1;
    tick(100);
    late = 1'b0;
    tick(100);
    early = 1'b1;
    tick(100);
    early = 1'b0;
    tick(2);
    check(lock && tracking(), "lock held through runs of 100 bad cycles");
    read(3'd4, status);
    check(status[1] == 1'b0, "no loss of lock recorded");
    tick(100);

    // a sustained error is not
    late = 1'b1;
    tick(LOSS_CYCLES + 1);
    check(lock, "lock held before the last bad cycle takes effect");
    tick();
    check(!lock, "lock lost after the sustained error");
    check(tracking(), "no preset after a loss");
    check(band == 3'd4, "the band in use is kept");
    read(3'd4, status);
    check(status[1] && !status[0] && !status[2], "status shows loss of lock alone");
    read_count(count);
    check(count == 0, "count restarts with the loss");
    late = 1'b0;

    // the sticky bit clears on a strobed read only
    tick();
    read(3'd4, status);
    check(status[1], "plain read keeps loss of lock");
    read_clear(3'd4, status);
    read(3'd4, status);
    check(!status[1], "strobed read clears loss of lock");

    wait_lock(LOCK_COUNT + 10, at);
    check(at > 0 && band == 3'd4 && tracking(), "relock in the same band without a preset");

    // a loss that does not relock starts a new calibration once the search stalls
    late = 1'b1;
    tick(LOSS_CYCLES + 2);
    check(!lock && tracking(), "lost again");
    early = 1'b1;
    late = 1'b0;
    tick(STALL_CYCLES - 3);
    check(tracking(), "no restart before the stall time");
    wait_preset(6, at);
    check(at > 0 && restarting(1'b0) && band == 3'd4 && !cal_fail, "a stalled relock restarts the calibration");
    early = 1'b0;
  endtask

  // a search that neither locks nor moves fails
  task automatic case_stall();
    begin_case("stall");
    start_at(3'd2);
    flags(1, 0, 1, 0, 0);
    tick(STALL_CYCLES - 3);
    check(!cal_fail && tracking(), "no failure before the stall time");
    tick(6);
    check(cal_fail && band == 3'd2, "a stalled search fails");
    flags(0, 0, 0, 0, 0);
  endtask

  // band moves on the window flags
  task automatic case_band_high();
    begin_case("band_high");
    start_at(3'd3);

    // high while the detector asks for less delay is left alone
    flags(0, 1, 0, 1, 0);
    tick(6);
    check(band == 3'd3 && tracking(), "high with late keeps the band");

    flags(1, 0, 0, 1, 0);
    tick(2);
    check(band == 3'd3, "no move before the synchroniser");
    tick();
    check(band == 3'd3 && restarting(1'b0), "preset raised before the band moves");
    tick();
    check(band == 3'd6, "high with early moves to the middle of the slower bands");
    check(restarting(1'b0), "preset to the minimum-delay end");
    flags(0, 0, 0, 0, 0);
    tick(PRESET_CYCLES - 1);
    check(restarting(1'b0), "preset held for the whole preset time");
    tick();
    check(preset && !launch_rst && !presethi, "launcher released first");
    tick(LAUNCH_CYCLES);
    check(!preset && pump_en && pfd_rst, "pump before the detector");
    tick();
    check(tracking() && band == 3'd6, "tracking in the slower band");
  endtask

  task automatic case_band_low();
    begin_case("band_low");
    start_at(3'd3);

    flags(1, 0, 1, 0, 0);
    tick(6);
    check(band == 3'd3 && tracking(), "low with early keeps the band");

    flags(0, 1, 1, 0, 0);
    tick(3);
    check(band == 3'd3 && restarting(1'b1), "preset raised before the band moves");
    tick();
    check(band == 3'd1, "low with late moves to the middle of the faster bands");
    check(restarting(1'b1), "preset to the maximum-delay end");
    flags(0, 0, 0, 0, 0);
    tick(PRESET_CYCLES);
    check(preset && presethi && !launch_rst, "maximum-delay preset held while the launcher starts");
    tick(LAUNCH_CYCLES);
    check(!preset && !presethi && pump_en, "both presets released together");
  endtask

  // the window flags before lock with a quiet detector, and in lock
  task automatic case_window_edges();
    int at;
    logic [7:0] status;

    begin_case("window_edges");
    start_at(3'd3);
    flags(0, 0, 0, 1, 0);
    tick(4);
    check(band == 3'd6 && restarting(1'b0), "high with a quiet detector before lock moves slower");
    flags(0, 0, 1, 0, 0);
    tick(RESTART_TO_LIVE + 2);
    check(band == 3'd4 && restarting(1'b1), "low with a quiet detector moves faster, inside the range left");

    flags(0, 0, 0, 0, 0);
    wait_lock(RESTART_TO_LIVE + LOCK_COUNT + 10, at);
    check(lock, "locked");
    read_clear(3'd4, status);

    // short excursions past a threshold are left alone in lock
    flags(0, 0, 0, 1, 0);
    tick(30);
    flags(0, 0, 1, 0, 0);
    tick(30);
    flags(0, 0, 0, 0, 0);
    tick(3);
    check(lock && band == 3'd4 && tracking(), "window flags under the window time are not acted on in lock");

    // a lasting one moves to the next band
    flags(0, 0, 0, 1, 0);
    tick(WINDOW_CYCLES + 1);
    check(lock && band == 3'd4, "lock kept before the window time");
    tick();
    check(!lock && band == 3'd4 && restarting(1'b0), "high in lock presets");
    tick();
    check(band == 3'd5 && restarting(1'b0), "and moves to the next slower band");
    read(3'd4, status);
    check(status[1] && !status[2], "the fall of lock is recorded");

    flags(0, 0, 0, 0, 0);
    wait_lock(MOVE_TO_LIVE + LOCK_COUNT + 10, at);
    flags(0, 0, 1, 0, 0);
    tick(WINDOW_CYCLES + 3);
    check(band == 3'd4 && restarting(1'b1), "low in lock moves to the next faster band");
    flags(0, 0, 0, 0, 0);
  endtask

  // the search narrows to two adjacent bands and fails between them
  task automatic case_bounded();
    begin_case("bounded");
    start_at(3'd3);
    flags(1, 0, 0, 1, 0);
    tick(4);
    check(band == 3'd6, "slower from band 3 to 6");
    flags(0, 1, 1, 0, 0);
    tick(RESTART_TO_LIVE + 2);
    check(band == 3'd4 && restarting(1'b1), "faster from band 6 to 4");
    flags(1, 0, 0, 1, 0);
    tick(RESTART_TO_LIVE + 2);
    check(band == 3'd5 && restarting(1'b0), "slower from band 4 to 5");
    flags(0, 1, 1, 0, 0);
    tick(RESTART_TO_LIVE + 1);
    check(cal_fail && band == 3'd5, "failure when band 5 is too slow and band 4 too fast");
    flags(0, 0, 0, 0, 0);
  endtask

  // calibration failure at both ends
  task automatic case_fail_slowest();
    logic [7:0] status;

    begin_case("fail_slowest");
    start_at(3'd7);
    flags(1, 0, 0, 1, 0);
    tick(3);
    check(cal_fail, "high in the slowest band fails");
    check(band == 3'd7, "band stays at the slowest");
    check(en && preset && !presethi && pfd_rst && !pump_en && !launch_rst, "parked at the minimum-delay end");
    flags(0, 1, 1, 0, 1);
    tick(200);
    check(cal_fail && !lock && band == 3'd7 && !pump_en, "failure holds");
    read(3'd4, status);
    check(status[3] && status[7:5] == 3'd7, "status shows the failure and the band");
  endtask

  task automatic case_fail_fastest();
    begin_case("fail_fastest");
    start_at(3'd0);
    flags(0, 1, 1, 0, 0);
    tick(3);
    check(cal_fail && band == 3'd0, "low in the fastest band fails");
  endtask

  // a reference no band reaches takes the search to the slowest band in three moves
  task automatic case_sweep();
    bit order = 1;
    int count;
    logic [2:0] expected [3] = '{3'd4, 3'd6, 3'd7};

    begin_case("sweep");
    start_at(3'd0);
    flags(1, 0, 0, 1, 0);
    for (int move = 0; move < 3; move++) begin
      tick(4);
      if (band != expected[move] || !restarting(1'b0))
        order = 0;
      tick(RESTART_TO_LIVE - 3);
    end
    tick(3);
    check(order, "bands 4, 6 and 7 in order, each from the minimum-delay end");
    check(cal_fail && band == 3'd7, "failure after the slowest band");
    read_count(count);
    check(count == FIRST_DECISION + 2 + 3 * MOVE_TO_LIVE - 1 - START_EDGE,
          $sformatf("count runs across band moves (%0d)", count));
  endtask

  // a lasting harmonic: no move while it lasts, the preset edge, then the move
  task automatic harmonic_move(input logic [2:0] from, input logic [2:0] to, input string where,
                               input string moved);
    tick(HARMONIC_CYCLES + 1);
    check(band == from && tracking(), {"no move before the harmonic has lasted", where});
    tick();
    check(band == from && restarting(1'b0), {"preset raised before the band moves", where});
    tick();
    check(band == to && restarting(1'b0), moved);
  endtask

  // harmonic protection
  task automatic case_harmonic();
    int at;
    logic [7:0] status;

    begin_case("harmonic");
    start_at(3'd3);
    flags(1, 0, 1, 0, 1);
    harmonic_move(3'd3, 3'd1, "", "harmonic at the minimum-delay end moves faster");
    read(3'd4, status);
    check(status[2], "harmonic seen");
    flags(0, 0, 0, 0, 0);

    // without low after the start's minimum-delay preset
    start_at(3'd3);
    flags(1, 0, 0, 0, 1);
    harmonic_move(3'd3, 3'd1, ", without low", "harmonic at the minimum-delay end without low moves faster");
    check(!cal_fail, "no failure");
    flags(0, 0, 0, 0, 0);

    // without low after a maximum-delay preset: the same band from its minimum-delay end, once
    start_at(3'd5);
    flags(0, 1, 1, 0, 0);
    tick(4);
    check(band == 3'd2 && restarting(1'b1), "low with late presets band 2 to the maximum-delay end");
    flags(0, 0, 0, 0, 0);
    tick(RESTART_TO_LIVE - 1);
    flags(0, 0, 0, 0, 1);
    tick(HARMONIC_CYCLES + 1);
    check(band == 3'd2 && tracking(), "no restart before the harmonic has lasted");
    tick();
    check(band == 3'd2 && restarting(1'b0), "harmonic after a maximum-delay preset presets the band to its minimum-delay end");
    flags(0, 0, 0, 0, 0);
    tick(RESTART_TO_LIVE - 1);
    flags(0, 0, 0, 0, 1);
    harmonic_move(3'd2, 3'd0, ", at the minimum-delay end", "the next lasting harmonic moves faster");
    check(!cal_fail, "no failure");
    flags(0, 0, 0, 0, 0);

    start_at(3'd0);
    flags(1, 0, 1, 0, 1);
    tick(HARMONIC_CYCLES + 2);
    check(cal_fail && band == 3'd0, "harmonic in the fastest band fails");

    // a harmonic of fewer cycles, as from one disturbed edge, in lock
    start_at(3'd3);
    wait_lock(LOCK_COUNT + 10, at);
    harmonic = 1'b1;
    tick(HARMONIC_CYCLES - 1);
    harmonic = 1'b0;
    tick(4);
    read(3'd4, status);
    check(lock && tracking() && !status[2] && !status[1], "a short harmonic is neither acted on nor recorded");

    // in lock a lasting one restarts the search in the band in use
    harmonic = 1'b1;
    tick(HARMONIC_CYCLES + 2);
    harmonic = 1'b0;
    read(3'd4, status);
    check(!lock && band == 3'd3 && restarting(1'b0) && status[2] && status[1], "a lasting harmonic in lock restarts");

    // not acted on, nor recorded, while the detector is in reset
    reset();
    flags(0, 0, 1, 0, 1);
    run_to(FIRST_DECISION - 1);
    read(3'd4, status);
    check(!status[2] && band == 3'd3 && tracking(), "harmonic ignored until the flags are live");
  endtask

  // reference lost and back
  task automatic case_lost();
    int at;
    logic [7:0] status;

    begin_case("lost");
    start_at(3'd5);
    wait_lock(100, at);
    check(lock, "locked in band 5");
    write(3'd1, 8'd1);

    // reference stops, then the monitor trips
    #(40 * HALF_PERIOD);
    lost = 1'b1;
    #1;
    check(!lock, "lock cleared without a clock");
    check(preset && !presethi && !pump_en && pfd_rst && launch_rst, "preset without a clock");
    read(3'd4, status);
    check(status[1] && status[4] && !status[0], "status shows the loss without a clock");
    #(200 * HALF_PERIOD);

    // reference returns and clears the monitor just after its first edge
    #(HALF_PERIOD) clk = 1'b1;
    edges++;
    #0.5 lost = 1'b0;
    #(HALF_PERIOD - 0.5) clk = 1'b0;
    check(preset && launch_rst && !pump_en, "held through the first returning edge");

    // the first edge still saw lost, so the preset counts from the third
    tick(2);
    check(restarting(1'b0) && en, "held through the third");
    tick(PRESET_CYCLES - 1);
    check(preset && launch_rst, "full preset after the return");
    tick(LAUNCH_CYCLES + 2);
    check(tracking(), "tracking after the return");
    check(band == 3'd5, "restart from the band in use, not start_band");
    read_clear(3'd4, status);
    check(status[1] && status[4], "loss and reference lost kept after the return");
    read(3'd4, status);
    check(!status[1] && !status[4], "cleared by the strobed read");
    wait_lock(100, at);
    check(lock, "relock after the return");

    // lost during the search
    start_at(3'd2);
    lost = 1'b1;
    #1;
    check(preset && !pump_en && !lock, "lost during the search presets");
    read(3'd4, status);
    check(status[4] && !status[1], "lost before lock is no loss of lock");
    tick(3);
    lost = 1'b0;
    tick(3);
    check(restarting(1'b0) && band == 3'd2, "search restarts after lost");
    read(3'd4, status);
    check(status[4] && !status[1], "nor is it after the return");
  endtask

  // a reference slower than the monitor allows raises lost in every cycle
  task automatic case_lost_repeated();
    int fail_cycle = -1;

    begin_case("lost_repeated");
    start_at(3'd3);
    for (int cycle = 1; cycle <= 12; cycle++) begin
      #1 lost = 1'b1;
      #1 lost = 1'b0;
      tick();
      if (cal_fail && fail_cycle < 0)
        fail_cycle = cycle;
    end
    check(fail_cycle == 8, $sformatf("failure on the 8th cycle with lost (%0d)", fail_cycle));
    check(!lock && preset && !pump_en && band == 3'd3, "parked in the band in use");

    // a failure outlasts a stopped reference, and run starts again
    lost = 1'b1;
    #100 lost = 1'b0;
    tick(10);
    check(cal_fail && preset && !pump_en, "failure kept after a stopped reference");
    rerun();
  endtask

  // a reference slower than the monitor from the start, so hold is never released
  task automatic case_slow_reference();
    int fail_cycle = -1;

    begin_case("slow_reference");
    reset();
    write(3'd1, 8'd3);
    for (int cycle = 1; cycle <= 12; cycle++) begin
      lost = 1'b1;
      tick();
      #1 lost = 1'b0;
      if (cal_fail && fail_cycle < 0)
        fail_cycle = cycle;
    end
    check(fail_cycle == 9, $sformatf("failure on the 9th cycle with lost, the first coming before ready (%0d)", fail_cycle));
    check(!lock && preset && !pump_en, "parked with the calibration failed");

    // a steady reference keeps the failure until run is cleared and set
    tick(10);
    check(cal_fail && preset, "failure kept with a steady reference");
    rerun();
  endtask

  // force and manual modes
  task automatic case_force();
    int at;

    begin_case("force");
    reset();
    write(3'd2, 8'd6);
    write(3'd0, 8'h03);
    tick();
    check(band == 3'd6, "band from band_override");
    run_to(FIRST_DECISION - 1);
    flags(1, 0, 0, 1, 0);
    tick(5);
    check(band == 3'd6 && tracking(), "no band move on high");
    flags(0, 1, 1, 0, 0);
    tick(5);
    check(band == 3'd6 && tracking(), "no band move on low");
    flags(1, 0, 1, 0, 1);
    tick(HARMONIC_CYCLES + 2);
    check(band == 3'd6 && restarting(1'b0) && !cal_fail, "harmonic restarts in the forced band");
    flags(0, 0, 0, 0, 0);
    wait_lock(RESTART_TO_LIVE + LOCK_COUNT + 10, at);
    check(lock && band == 3'd6, "lock detection in force mode");
  endtask

  // a forced band changed in lock, in the launch and in manual mode, and start_band in the preset
  task automatic case_force_change();
    int at;
    int launch_edge = -1;
    logic [7:0] status;

    begin_case("force_change");
    reset();
    write(3'd2, 8'd6);
    write(3'd0, 8'h03);
    wait_lock(FIRST_DECISION + LOCK_COUNT + 10, at);
    check(lock && band == 3'd6, "locked in the forced band");
    read_clear(3'd4, status);
    write(3'd2, 8'd1);
    check(lock && band == 3'd6, "band kept on the write edge");
    tick();
    check(!lock && band == 3'd6 && restarting(1'b0), "a new override in lock presets first");
    read(3'd4, status);
    check(status[1], "the fall of lock is recorded");
    tick();
    check(band == 3'd1 && restarting(1'b0), "band takes the override under the preset");
    tick(PRESET_CYCLES - 1);
    check(restarting(1'b0), "preset held for the whole preset time after the move");
    wait_lock(MOVE_TO_LIVE + LOCK_COUNT + 10, at);
    check(lock && band == 3'd1, "relock in the new forced band");
    write(3'd0, 8'h01);
    tick(10);
    check(lock && band == 3'd1 && tracking(), "force cleared keeps the band in use");

    // written while the launcher runs with preset still held
    reset();
    write(3'd2, 8'd5);
    run_to(LAUNCH_EDGE);
    write(3'd0, 8'h03);
    tick();
    check(band == 3'd5 && restarting(1'b0), "an override written in the launch returns to the preset");
    while (launch_rst && edges < LAUNCH_EDGE + 2 * PRESET_CYCLES)
      tick();
    check(edges == LAUNCH_EDGE + 2 + PRESET_CYCLES, $sformatf("launch_rst falls at edge %0d", edges));

    // start_band written late in the first preset restarts the preset time
    reset();
    run_to(START_EDGE + 50);
    write(3'd1, 8'd4);
    tick();
    check(band == 3'd4 && restarting(1'b0), "start_band taken in the first preset");
    launch_edge = edges + PRESET_CYCLES;
    while (launch_rst && edges < launch_edge + 10)
      tick();
    check(edges == launch_edge, $sformatf("launch_rst falls at edge %0d", edges));

    // force and manual written before the first launch, with lost clearing after the first edge
    reset();
    lost = 1'b1;
    write(3'd2, 8'd2);
    lost = 1'b0;
    write(3'd0, 8'h07);
    write(3'd3, 8'd16);
    check(band == 3'd2 && preset && launch_rst, "band forced in the hold");
    tick();
    check(tracking() && band == 3'd2, "manual mode in the forced band on the next edge");
    wait_lock(BLANK_CYCLES + 16 + 4, at);
    check(lock, "lock in manual mode in the forced band");

    // a new override in manual mode goes through a preset edge and manual mode goes on
    write(3'd2, 8'd3);
    check(band == 3'd2 && lock, "band kept on the write edge in manual mode");
    tick();
    check(band == 3'd2 && preset && !pump_en && !lock, "preset before the band moves in manual mode");
    tick();
    check(band == 3'd3 && preset, "band moves under the preset in manual mode");
    tick();
    check(tracking() && band == 3'd3, "manual mode goes on in the new band");

    // force and manual written together in lock
    start_at(3'd4);
    wait_lock(LOCK_COUNT + 10, at);
    write(3'd2, 8'd6);
    write(3'd0, 8'h07);
    check(lock && band == 3'd4, "band kept on the write edge");
    tick();
    check(band == 3'd4 && restarting(1'b0) && !lock, "preset before the band moves");
    tick();
    check(band == 3'd6 && preset, "band moves under the preset");
    tick();
    check(tracking() && band == 3'd6, "manual mode starts in the forced band");
  endtask

  task automatic case_manual();
    int at;
    int preset_at;
    logic [7:0] status;

    begin_case("manual");
    reset();
    write(3'd0, 8'h05);
    tick(2);
    check(tracking(), "manual: pump on, no preset, detector and launcher running");
    flags(1, 0, 1, 0, 1);
    tick(20);
    check(tracking() && band == 3'd0 && !cal_fail, "sequencer held");
    flags(0, 0, 0, 0, 0);
    wait_lock(BLANK_CYCLES + LOCK_COUNT + 10, at);
    check(lock, "lock detection live");
    late = 1'b1;
    tick(LOSS_CYCLES + 2);
    check(!lock && tracking(), "loss without a restart");
    read(3'd4, status);
    check(status[1], "loss recorded");
    late = 1'b0;
    wait_lock(LOCK_COUNT + 10, at);
    check(lock, "relock in manual");

    // leaving manual in lock keeps tracking, and out of lock restarts
    write(3'd0, 8'h01);
    tick(3);
    check(lock && tracking(), "lock kept when manual is cleared");
    write(3'd0, 8'h05);
    late = 1'b1;
    tick(LOSS_CYCLES + 2);
    late = 1'b0;
    write(3'd0, 8'h01);
    wait_preset(3, preset_at);
    check(preset_at > 0 && !lock, "restart when manual is cleared out of lock");
  endtask

  // registers
  task automatic case_registers();
    logic [7:0] value;
    logic [7:0] previous;
    logic [7:0] expected [8];

    begin_case("registers");
    reset();
    expected = '{8'h01, 8'h03, 8'h00, 8'h20, 8'h00, 8'h00, 8'h00, 8'h00};
    for (int address = 0; address < 8; address++) begin
      read(3'(address), value);
      check(value === expected[address], $sformatf("reset value at %0d is %h", address, value));
    end

    write(3'd1, 8'hfd);
    write(3'd2, 8'hfa);
    write(3'd3, 8'h81);
    read(3'd1, value);
    check(value == 8'h05, "start_band keeps bits 2:0");
    read(3'd2, value);
    check(value == 8'h02, "band_override keeps bits 2:0");
    read(3'd3, value);
    check(value == 8'h81, "lock_count keeps 8 bits");
    write(3'd0, 8'hf8);
    read(3'd0, value);
    check(value == 8'h00, "ctrl keeps bits 2:0");
    tick();
    check(!en && launch_rst && preset, "run cleared parks the sequencer");

    for (int address = 4; address < 8; address++) begin
      read(3'(address), previous);
      write(3'(address), 8'hff);
      read(3'(address), value);
      check(value === previous, $sformatf("address %0d is read-only", address));
    end

    // run set again starts from the new start band
    write(3'd1, 8'd6);
    write(3'd0, 8'h01);
    tick();
    check(en && band == 3'd6 && restarting(1'b0), "run starts from start_band");
  endtask

  // one trim code of each edge, written and read back
  task automatic case_trim();
    logic [7:0] value;

    begin_case("trim");
    reset();
    check(trim_rise == {10{6'd32}} && trim_fall == {10{6'd32}}, "every trim code at 32 from reset");
    read(5'd12, value);
    check(value == 8'h20, $sformatf("trim_rise of phase 5 reads %h from reset", value));

    write(5'd12, 8'hd5);
    read(5'd12, value);
    check(value == 8'h15, $sformatf("trim_rise of phase 5 keeps bits 5:0 (%h)", value));
    check(trim_rise[29:24] == 6'h15, "trim_rise output of phase 5");
    check(trim_rise[23:0] == {4{6'd32}} && trim_rise[59:30] == {5{6'd32}} && trim_fall == {10{6'd32}},
          "the other trim codes unchanged");

    write(5'd27, 8'h07);
    read(5'd27, value);
    check(value == 8'h07 && trim_fall[59:54] == 6'h07, "trim_fall of phase 10 written and read");
    check(trim_rise[29:24] == 6'h15 && trim_fall[53:0] == {9{6'd32}}, "the other trim codes unchanged");
    read(5'd0, value);
    check(value == 8'h01, "ctrl unchanged by the trim writes");
  endtask

  // the count register saturates
  task automatic case_count_saturation();
    int count;

    begin_case("count_saturation");
    reset();
    write(3'd0, 8'h05);
    late = 1'b1;
    tick(70000);
    read_count(count);
    check(count == 16'hffff, $sformatf("count saturates (%h)", count));
    late = 1'b0;
  endtask

  initial begin
    case_startup();
    case_lock();
    case_loss();
    case_band_high();
    case_band_low();
    case_window_edges();
    case_bounded();
    case_stall();
    case_fail_slowest();
    case_fail_fastest();
    case_sweep();
    case_harmonic();
    case_lost();
    case_lost_repeated();
    case_slow_reference();
    case_force();
    case_force_change();
    case_manual();
    case_registers();
    case_trim();
    case_count_saturation();
    current = "every case";
    check(unguarded_moves == 0, $sformatf("%0d band moves outside preset", unguarded_moves));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
