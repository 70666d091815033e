`timescale 1ns / 1ps

// yanvel_ctrl for d_cosim without the trim outputs. The Icarus shim keeps one 32-bit word a port,
// and a wider port such as trim_rise hangs the first time step, so the trims stay inside.
module yanvel_ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic       low,
  input  logic       high,
  input  logic       harmonic,
  input  logic       lost,
  input  logic       reg_we,
  input  logic       reg_re,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic       en,
  output logic       pump_en,
  output logic       preset,
  output logic       presethi,
  output logic       pfd_rst,
  output logic       launch_rst,
  output logic       lock,
  output logic       cal_fail
);

  yanvel_ctrl logic_core (
    .clk,
    .rst_n,
    .early,
    .late,
    .low,
    .high,
    .harmonic,
    .lost,
    .reg_we,
    .reg_re,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .band,
    .en,
    .pump_en,
    .preset,
    .presethi,
    .pfd_rst,
    .launch_rst,
    .lock,
    .cal_fail,
    .trim_rise(),
    .trim_fall()
  );

endmodule
