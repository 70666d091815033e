`timescale 1ns / 1ps

module yanvel_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lost,
  input  logic       live,
  input  logic       abort,
  input  logic       early,
  input  logic       late,
  input  logic [7:0] lock_count,
  output logic       lock,
  output logic       loss,
  output logic       dropped
);

  localparam logic [1:0] LOSS_LAST = 2'd3;

  logic       clear;
  logic       clean;
  logic       lock_next;
  logic [7:0] target;
  logic [7:0] clean_count;
  logic [1:0] bad_count;

  assign clear = !rst_n || lost;
  assign clean = !early && !late;

  // a count of 0 acts as 1
  assign target = (lock_count == 8'd0) ? 8'd1 : lock_count;

  // the fourth bad cycle in a row
  assign loss = live && lock && !clean && bad_count == LOSS_LAST;

  always_comb begin
    lock_next = lock;
    if (!live || abort || loss)
      lock_next = 1'b0;
    else if (!lock && clean && clean_count == target - 8'd1)
      lock_next = 1'b1;
  end

  assign dropped = lock && !lock_next;

  // run lengths
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_count <= '0;
      bad_count <= '0;
    end else if (!live || abort || lock_next != lock) begin
      clean_count <= '0;
      bad_count <= '0;
    end else if (lock) begin
      clean_count <= '0;
      bad_count <= clean ? 2'd0 : bad_count + 2'd1;
    end else begin
      clean_count <= clean ? clean_count + 8'd1 : 8'd0;
      bad_count <= '0;
    end
  end

  // lost clears lock at once, since the reference that clocks this flop has stopped
  always_ff @(posedge clk or posedge clear) begin
    if (clear)
      lock <= 1'b0;
    else
      lock <= lock_next;
  end

endmodule
