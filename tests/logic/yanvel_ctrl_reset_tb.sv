`timescale 1ns / 1ps

module yanvel_ctrl_reset_tb;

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

  int unknown_bits = 0;

  yanvel_ctrl dut (.*);

  function automatic int unknown_in(input logic [63:0] value);
    int n = 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        n++;
    return n;
  endfunction

  // every output bit, and reg_rdata at every address
  task automatic look(input string phase);
    int seen = 0;
    seen += unknown_in({55'd0, band, en, pump_en, preset, presethi, pfd_rst, launch_rst, lock, cal_fail});
    seen += unknown_in({4'd0, trim_rise});
    seen += unknown_in({4'd0, trim_fall});
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #1;
      seen += unknown_in({56'd0, reg_rdata});
    end
    $display("%-28s unknown bits %0d", phase, seen);
    unknown_bits += seen;
  endtask

  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    {early, late, low, high, harmonic, lost} = '0;
    {reg_we, reg_re} = '0;
    reg_addr = '0;
    reg_wdata = '0;

    // reference stopped, lost low
    #10 rst_n = 1'b0;
    #10 look("in reset");
    rst_n = 1'b1;
    #10 look("reset released");

    // lost rises with no clock
    lost = 1'b1;
    #10 look("lost after release");

    // reset with lost high throughout
    rst_n = 1'b0;
    #10 look("in reset, lost high");
    rst_n = 1'b1;
    #10 look("released, lost high");

    lost = 1'b0;
    #10 look("lost gone, no clock");

    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
