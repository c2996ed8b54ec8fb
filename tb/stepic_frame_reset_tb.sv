`timescale 1ns / 1ps

module stepic_frame_reset_tb;

  localparam real Period = 40.0;
  localparam int Cycles = 350;

  reg clk;
  reg rst_n;
  reg fire;
  reg [15:0] lfsr = 16'h5a3c;
  wire [6:0] count;
  wire frame;
  wire residue_sample;
  wire int_reset;
  wire fire_en;
  wire [10:0] outputs = {count, frame, residue_sample, int_reset, fire_en};

  reg [10:0] unknown = '0;
  integer index;
  integer unknown_outputs;

  stepic_frame dut (.*);

  task automatic look;
    for (index = 0; index < 11; index = index + 1)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  task automatic half_cycle;
    begin
      #(Period / 2 - 1) clk = ~clk;
      #1 look;
    end
  endtask

  // The channel's FIRE is undefined until FIRE_EN rises, so fire is driven unknown until then.
  always @(posedge clk) begin
    #3;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    fire = fire_en === 1'b1 ? lfsr[0] : 1'bx;
  end

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    fire = 1'bx;
    #5 rst_n = 1'b0;
    #1 look;
    #4 clk = 1'b0;
    repeat (6) half_cycle;
    #7 rst_n = 1'b1;
    repeat (2 * Cycles) half_cycle;

    // a second reset, with the clock stopped low
    rst_n = 1'b0;
    #1 look;
    #30 rst_n = 1'b1;
    #1 look;
    repeat (40) half_cycle;

    unknown_outputs = 0;
    for (index = 0; index < 11; index = index + 1)
      if (unknown[index]) unknown_outputs = unknown_outputs + 1;
    if (unknown_outputs > 0) $display("unknown output bits: %b (count, frame, residue_sample, int_reset, fire_en)", unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
