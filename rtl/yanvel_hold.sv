`timescale 1ns / 1ps

module yanvel_hold (
  input  logic clk,
  input  logic rst_n,
  input  logic lost,
  output logic hold,
  output logic ready,
  output logic lost_cycle
);

  logic hold_set;
  logic hold_first;
  logic ready_first;

  // reset and a lost reference share one asynchronous set, because the synthesis front end
  // accepts only one asynchronous control a flop. ready tells the two causes apart.
  assign hold_set = !rst_n || lost;

  // hold, released two edges after both are gone
  always_ff @(posedge clk or posedge hold_set) begin
    if (hold_set) begin
      hold_first <= 1'b1;
      hold <= 1'b1;
    end else begin
      hold_first <= 1'b0;
      hold <= hold_first;
    end
  end

  // reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_first <= 1'b0;
      ready <= 1'b0;
    end else begin
      ready_first <= 1'b1;
      ready <= ready_first;
    end
  end

  // lost was high at some time since the previous edge
  assign lost_cycle = hold_first && ready;

endmodule
