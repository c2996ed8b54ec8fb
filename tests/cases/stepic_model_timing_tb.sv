`timescale 1ns / 1ps

module stepic_model_timing_tb;
  reg clk = 1'b0;
  reg int_reset = 1'b1;
  reg fire_en = 1'b0;
  wire fire;
  realtime edge_time;
  realtime rise_time = -1.0;
  realtime fall_time = -1.0;
  real held_res;

  stepic_model model (.clk(clk), .int_reset(int_reset), .fire_en(fire_en), .fire(fire));

  always #20 clk = ~clk;
  always @(posedge clk) edge_time = $realtime;
  always @(posedge fire) if (rise_time < 0.0) rise_time = $realtime - edge_time;
  always @(negedge fire) if (fall_time < 0.0) fall_time = $realtime - edge_time;

  initial begin
    model.idet = 1e-6;

    // RST high: OUT stays at the VG level however much current arrives
    repeat (4) @(negedge clk);
    held_res = model.res;
    $display("reset_res_change = %0.6e", held_res - model.follower(model.vg_level()));

    // FIRE_EN high from a falling edge; OUT starts below VTH, so the next cycles fire
    int_reset = 1'b0;
    fire_en = 1'b1;
    repeat (3) @(negedge clk);
    fire_en = 1'b0;
    repeat (3) @(negedge clk);
    $display("fire_rise_ns = %0.6f", rise_time);
    $display("fire_fall_ns = %0.6f", fall_time);
    $finish(0);
  end
endmodule
