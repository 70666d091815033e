`timescale 1ns / 1ps

module yanvel_ctrl (
  input  logic        clk,        // buffered reference, ref
  input  logic        rst_n,      // asynchronous reset, active low
  input  logic        early,      // lock_window
  input  logic        late,       // lock_window
  input  logic        low,        // vc_window
  input  logic        high,       // vc_window
  input  logic        harmonic,   // launcher, a level
  input  logic        lost,       // ref_monitor, acts asynchronously
  input  logic        reg_we,     // register write, on the rising clk edge
  input  logic        reg_re,     // register read strobe, clears the sticky status bits read
  input  logic [4:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,  // combinational read of reg_addr
  output logic [2:0]  band,       // band bits b2..b0, 0 is the fastest band
  output logic        en,         // replica bias enable
  output logic        pump_en,
  output logic        preset,     // loop filter preset, to the minimum-delay end with presethi low
  output logic        presethi,   // with preset, preset to the maximum-delay end
  output logic        pfd_rst,    // detector held in reset
  output logic        launch_rst, // launcher held in reset
  output logic        lock,
  output logic        cal_fail,
  output logic [59:0] trim_rise,  // phase k's code in bits 6k-1:6k-6, after the true output
  output logic [59:0] trim_fall   // the same after the complement output
);

  logic        early_sync;
  logic        late_sync;
  logic        low_sync;
  logic        high_sync;
  logic        harmonic_sync;
  logic        hold;
  logic        ready;
  logic        lost_cycle;
  logic        run;
  logic        force_band;
  logic        manual;
  logic [2:0]  start_band;
  logic [2:0]  band_override;
  logic [7:0]  lock_count;
  logic        live;
  logic        abort;
  logic        loss;
  logic        dropped;
  logic        harmonic_found;
  logic [15:0] count;
  logic        sequencer_pump_en;
  logic        sequencer_preset;
  logic        sequencer_presethi;
  logic        sequencer_pfd_rst;
  logic        sequencer_launch_rst;

  // analog flags
  yanvel_sync #(.WIDTH(5)) flag_sync (
    .clk,
    .rst_n,
    .d({harmonic, high, low, late, early}),
    .q({harmonic_sync, high_sync, low_sync, late_sync, early_sync})
  );

  // reset and lost reference
  yanvel_hold hold_chain (
    .clk,
    .rst_n,
    .lost,
    .hold,
    .ready,
    .lost_cycle
  );

  yanvel_regs registers (
    .clk,
    .rst_n,
    .lost,
    .reg_we,
    .reg_re,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .lock,
    .dropped,
    .harmonic_seen(harmonic_found),
    .lost_seen(hold && ready),
    .cal_fail,
    .band,
    .count,
    .run,
    .force_band,
    .manual,
    .start_band,
    .band_override,
    .lock_count,
    .trim_rise,
    .trim_fall
  );

  yanvel_lock_detect lock_detector (
    .clk,
    .rst_n,
    .lost,
    .live,
    .abort,
    .early(early_sync),
    .late(late_sync),
    .lock_count,
    .lock,
    .loss,
    .dropped
  );

  yanvel_sequencer sequencer (
    .clk,
    .rst_n,
    .hold,
    .lost_cycle,
    .run,
    .force_band,
    .manual,
    .start_band,
    .band_override,
    .early(early_sync),
    .late(late_sync),
    .low(low_sync),
    .high(high_sync),
    .harmonic(harmonic_sync),
    .lock,
    .loss,
    .band,
    .en,
    .pump_en(sequencer_pump_en),
    .preset(sequencer_preset),
    .presethi(sequencer_presethi),
    .pfd_rst(sequencer_pfd_rst),
    .launch_rst(sequencer_launch_rst),
    .cal_fail,
    .live,
    .abort,
    .harmonic_found,
    .count
  );

  // hold stops the loop without a clock: preset to the minimum-delay end, pump off, detector and
  // launcher in reset
  assign preset = sequencer_preset || hold;
  assign presethi = sequencer_presethi && !hold;
  assign pump_en = sequencer_pump_en && !hold;
  assign pfd_rst = sequencer_pfd_rst || hold;
  assign launch_rst = sequencer_launch_rst || hold;

endmodule
