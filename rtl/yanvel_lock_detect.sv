`timescale 1ns / 1ps

module yanvel_lock_detect #(
  parameter int LOSS_CYCLES = 128
) (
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

  localparam logic [7:0] LOSS_LAST = 8'(LOSS_CYCLES - 1);

  logic       clear;
  logic       clean;
  logic       lock_next;
  logic [7:0] target;
  logic [7:0] clean_count;
  logic [7:0] bad_count;

  assign clear = !rst_n || lost;
  assign clean = !early && !late;

  // a count of 0 acts as 1
  assign target = (lock_count == 8'd0) ? 8'd1 : lock_count;

  // In lock a bad cycle counts up and a clean one down, so a disturbance that the loop pulls in
  // by itself never reaches the count, and a sustained error does whatever the clean cycles
  // scattered through it.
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
      if (!clean)
        bad_count <= bad_count + 8'd1;
      else if (bad_count != 8'd0)
        bad_count <= bad_count - 8'd1;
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
