`timescale 1ns / 1ps

module yanvel_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        lost,
  input  logic        reg_we,
  input  logic        reg_re,
  input  logic [4:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  input  logic        lock,
  input  logic        dropped,
  input  logic        harmonic_seen,
  input  logic        lost_seen,
  input  logic        cal_fail,
  input  logic [2:0]  band,
  input  logic [15:0] count,
  output logic        run,
  output logic        force_band,
  output logic        manual,
  output logic [2:0]  start_band,
  output logic [2:0]  band_override,
  output logic [7:0]  lock_count,
  output logic [59:0] trim_rise,
  output logic [59:0] trim_fall
);

  localparam logic [4:0] CTRL = 5'd0;
  localparam logic [4:0] START_BAND = 5'd1;
  localparam logic [4:0] BAND_OVERRIDE = 5'd2;
  localparam logic [4:0] LOCK_COUNT = 5'd3;
  localparam logic [4:0] STATUS = 5'd4;
  localparam logic [4:0] COUNT_LO = 5'd5;
  localparam logic [4:0] COUNT_HI = 5'd6;
  localparam logic [4:0] TRIM_RISE = 5'd8;
  localparam logic [4:0] TRIM_FALL = 5'd18;
  localparam int PHASES = 10;
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;

  logic       status_read;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic       loss_of_lock;
  logic       harmonic_flag;
  logic       reference_lost;
  logic       was_locked;
  logic       rise_selected;
  logic       fall_selected;
  logic [3:0] rise_phase;
  logic [3:0] fall_phase;
  logic [PHASES-1:0][5:0] rise_codes;
  logic [PHASES-1:0][5:0] fall_codes;

  // writable registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= 1'b1;
      force_band <= 1'b0;
      manual <= 1'b0;
      start_band <= 3'd3;
      band_override <= '0;
      lock_count <= 8'h20;
    end else if (reg_we) begin
      case (reg_addr)
        CTRL: {manual, force_band, run} <= reg_wdata[2:0];
        START_BAND: start_band <= reg_wdata[2:0];
        BAND_OVERRIDE: band_override <= reg_wdata[2:0];
        LOCK_COUNT: lock_count <= reg_wdata;
        default: ;
      endcase
    end
  end

  // trim codes, phase 1 in the lowest six bits
  assign rise_selected = reg_addr >= TRIM_RISE && reg_addr < TRIM_RISE + 5'(PHASES);
  assign fall_selected = reg_addr >= TRIM_FALL && reg_addr < TRIM_FALL + 5'(PHASES);
  assign rise_phase = 4'(reg_addr - TRIM_RISE);
  assign fall_phase = 4'(reg_addr - TRIM_FALL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_codes <= {PHASES{TRIM_MIDDLE}};
      fall_codes <= {PHASES{TRIM_MIDDLE}};
    end else if (reg_we) begin
      if (rise_selected)
        rise_codes[rise_phase] <= reg_wdata[5:0];
      if (fall_selected)
        fall_codes[fall_phase] <= reg_wdata[5:0];
    end
  end

  assign trim_rise = rise_codes;
  assign trim_fall = fall_codes;

  // sticky status, a new event wins over the clear of a read in the same cycle
  assign status_read = reg_re && reg_addr == STATUS;

  // lock before lost cleared it, since lost alone says nothing of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      was_locked <= 1'b0;
    else
      was_locked <= lock;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      harmonic_flag <= 1'b0;
      reference_lost <= 1'b0;
    end else begin
      loss_of_lock <= dropped || (lost_seen && was_locked) || (loss_of_lock && !status_read);
      harmonic_flag <= harmonic_seen || (harmonic_flag && !status_read);
      reference_lost <= lost_seen || (reference_lost && !status_read);
    end
  end

  assign count_low = count[7:0];
  assign count_high = count[15:8];

  // read; lost shows in the status at once, while the reference is stopped
  always_comb begin
    case (reg_addr)
      CTRL: reg_rdata = {5'd0, manual, force_band, run};
      START_BAND: reg_rdata = {5'd0, start_band};
      BAND_OVERRIDE: reg_rdata = {5'd0, band_override};
      LOCK_COUNT: reg_rdata = lock_count;
      STATUS: reg_rdata = {band, reference_lost || lost, cal_fail, harmonic_flag,
                           loss_of_lock || (lost && was_locked), lock};
      COUNT_LO: reg_rdata = count_low;
      COUNT_HI: reg_rdata = count_high;
      default:
        if (rise_selected)
          reg_rdata = {2'd0, rise_codes[rise_phase]};
        else if (fall_selected)
          reg_rdata = {2'd0, fall_codes[fall_phase]};
        else
          reg_rdata = 8'd0;
    endcase
  end

endmodule
