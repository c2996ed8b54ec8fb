`timescale 1ns / 1ps

module stepic_frame (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       fire,
    output reg  [6:0] count,
    output reg        frame,
    output reg        residue_sample,
    output reg        int_reset,
    output reg        fire_en
);

  localparam int FrameCycles = 100;
  localparam int ResetCycles = 8;

  reg [ResetCycles-2:0] settle;
  reg                   running;
  reg [6:0]             cycle;
  reg [6:0]             tally;

  wire last_cycle = running && cycle == 7'(FrameCycles - 1);

  // Every register but settle[0] holds its reset value while rst_n is released, so only
  // settle[0] can go metastable, and rst_n needs no synchroniser.

  // reset sequence, on the falling edge
  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      settle    <= '0;
      int_reset <= 1'b1;
      fire_en   <= 1'b0;
    end else begin
      settle    <= {settle[ResetCycles-3:0], 1'b1};
      int_reset <= ~settle[ResetCycles-2];
      fire_en   <= ~int_reset;
    end

  // cycle within the frame
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      cycle   <= '0;
    end else if (!running) begin
      running <= fire_en;
    end else begin
      cycle <= last_cycle ? '0 : cycle + 7'd1;
    end

  // fire samples of the running frame
  always @(negedge clk or negedge rst_n)
    if (!rst_n)
      tally <= '0;
    else if (!running)
      tally <= '0;
    else
      tally <= (cycle == '0 ? 7'd0 : tally) + {6'd0, fire};

  // The strobe is also raised in the cycle before the first frame, so that the residue
  // at the first frame's start is held like every later one.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue_sample <= 1'b0;
      frame          <= 1'b0;
      count          <= '0;
    end else begin
      residue_sample <= running ? cycle == 7'(FrameCycles - 2) : !int_reset && !fire_en;
      frame          <= last_cycle;
      if (last_cycle)
        count <= tally;
    end

endmodule
