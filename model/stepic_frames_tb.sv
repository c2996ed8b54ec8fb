`timescale 1ns / 1ps

module stepic_frames_tb;
  localparam real PERIOD = 40.0;
  localparam real FIRST_EDGE = 10.1;
  localparam real RESIDUE_ADVANCE = 0.5;
  localparam integer FRAME_CYCLES = 100;
  localparam integer MAX_FRAMES = 1000;

  reg clk = 1'b0;
  reg int_reset = 1'b1;
  reg fire_en = 1'b1;
  wire fire;

  stepic_model model (.clk(clk), .int_reset(int_reset), .fire_en(fire_en), .fire(fire));

  real currents [0:MAX_FRAMES - 1];
  integer frames;
  integer start_up_cycles = 25;
  integer reset_cycles = 5;
  integer fires;
  integer cycle;
  integer frame;
  integer file;
  integer status;
  real value;
  real residue_start;
  real residue_end;
  reg [8 * 256 - 1:0] schedule;

  // clock as in the channel benches: first rising edge at 10.1 ns
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // FIRE samples on the falling edge
  always @(negedge clk) if (fire) fires = fires + 1;

  // one detector current a line; the first also runs through start-up
  task read_schedule;
    begin
      if (!$value$plusargs("schedule=%s", schedule)) begin
        $display("error: no +schedule=FILE");
        $finish(1);
      end
      file = $fopen(schedule, "r");
      if (file == 0) begin
        $display("error: cannot open %0s", schedule);
        $finish(1);
      end
      frames = 0;
      status = $fscanf(file, "%f", value);
      while (status == 1 && frames < MAX_FRAMES) begin
        currents[frames] = value;
        frames = frames + 1;
        status = $fscanf(file, "%f", value);
      end
      if (status == 1 || !$feof(file) || frames == 0) begin
        $display("error: schedule %0s is empty, too long or not a list of numbers", schedule);
        $finish(1);
      end
      $fclose(file);
    end
  endtask

  initial begin
    read_schedule();
    if ($value$plusargs("start_up_cycles=%d", start_up_cycles)) ;
    if ($value$plusargs("reset_cycles=%d", reset_cycles)) ;
    model.idet = currents[0];

    // power-up reset ends between edges, as RST does in the channel benches
    #(FIRST_EDGE + PERIOD * (reset_cycles - 1) + PERIOD / 2);
    int_reset = 1'b0;

    for (cycle = reset_cycles; cycle < start_up_cycles; cycle = cycle + 1) @(posedge clk);

    // RES is read ahead of each frame boundary, and the current steps at the boundary
    #(PERIOD - RESIDUE_ADVANCE);
    residue_start = model.res;
    for (frame = 0; frame < frames; frame = frame + 1) begin
      @(posedge clk);
      model.idet = currents[frame];
      fires = 0;
      #(PERIOD * FRAME_CYCLES - RESIDUE_ADVANCE);
      residue_end = model.res;
      $display("frame %0d current %0.9e fires %0d res_start %0.9e res_end %0.9e",
               frame + 1, currents[frame], fires, residue_start, residue_end);
      residue_start = residue_end;
    end
    $display("done %0d frames", frames);
    $finish(0);
  end
endmodule
