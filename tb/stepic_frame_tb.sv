`timescale 1ns / 1ps

module stepic_frame_tb;

  localparam real Period = 40.0;
  localparam int FrameCycles = 100;
  localparam int ResetCycles = 8;
  localparam int MaxFrames = 64;
  localparam real PacketCharge = 50e-15;

  // fire sources
  localparam int Never = 0;
  localparam int Always = 1;
  localparam int Random = 2;
  localparam int Edges = 3;

  reg clk = 1'b0;
  reg rst_n;
  reg use_model = 1'b0;
  reg fire_forced = 1'b0;
  integer pattern = Never;
  reg [15:0] lfsr = 16'hace1;

  wire model_fire;
  wire fire = use_model ? model_fire : fire_forced;
  wire [6:0] count;
  wire frame;
  wire residue_sample;
  wire int_reset;
  wire fire_en;

  stepic_frame dut (.*);

  stepic_model model (
      .clk(clk),
      .int_reset(int_reset),
      .fire_en(fire_en),
      .fire(model_fire)
  );

  always #(Period / 2) clk = ~clk;

  // reference
  integer falls = 0;
  integer position = -2;
  integer sums[0:MaxFrames-1];
  integer expected_count = 0;
  integer failures = 0;
  integer checks = 0;

  task automatic clear_reference;
    integer index;
    begin
      falls = 0;
      position = -2;
      expected_count = 0;
      for (index = 0; index < MaxFrames; index = index + 1) sums[index] = 0;
    end
  endtask

  initial clear_reference;

  always @(negedge rst_n) clear_reference;

  always @(negedge clk)
    if (rst_n) begin
      falls = falls + 1;
      if (position >= 0 && position / FrameCycles < MaxFrames)
        sums[position / FrameCycles] = sums[position / FrameCycles] + (fire === 1'b1 ? 1 : 0);
    end

  always @(posedge clk)
    if (rst_n) begin
      if (position >= 0) position = position + 1;
      else if (falls > ResetCycles) position = 0;
      else if (falls == ResetCycles) position = -1;
      if (position >= FrameCycles && position % FrameCycles == 0)
        expected_count = sums[position / FrameCycles - 1];
    end

  function automatic integer frame_expected;
    frame_expected = position >= FrameCycles && position % FrameCycles == 0;
  endfunction

  function automatic integer residue_expected;
    residue_expected = position == -1 || (position >= 0 && position % FrameCycles == FrameCycles - 1);
  endfunction

  // checks
  task automatic fail(input [8*24-1:0] name, input integer got, input integer want);
    begin
      failures = failures + 1;
      if (failures <= 20)
        $display("fail at %0t: %0s = %0d, expected %0d (frame cycle %0d)", $time, name, got,
                 want, position);
    end
  endtask

  task automatic check_outputs;
    begin
      checks = checks + 1;
      if (count !== expected_count[6:0]) fail("count", count, expected_count);
      if (frame !== frame_expected()) fail("frame", frame, frame_expected());
      if (residue_sample !== residue_expected()) fail("residue_sample", residue_sample, residue_expected());
      if (int_reset !== (falls < ResetCycles)) fail("int_reset", int_reset, falls < ResetCycles);
      if (fire_en !== (falls > ResetCycles)) fail("fire_en", fire_en, falls > ResetCycles);
    end
  endtask

  always @(posedge clk) #(Period / 4) check_outputs;
  always @(negedge clk) #(Period / 4) check_outputs;

  // edge of each output
  always @(int_reset or fire_en)
    if (rst_n === 1'b1 && clk !== 1'b0) fail("int_reset/fire_en edge", clk, 0);

  always @(count or frame or residue_sample)
    if (rst_n === 1'b1 && clk !== 1'b1) fail("count/frame/residue edge", clk, 1);

  // forced fire, changing 3 ns after the rising edge as the channel's does
  always @(posedge clk) begin
    #3;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    case (pattern)
      Always: fire_forced = 1'b1;
      Random: fire_forced = lfsr[0];
      Edges: fire_forced = position == -1 || position % FrameCycles == 0 ||
          position % FrameCycles == FrameCycles - 1;
      default: fire_forced = 1'b0;
    endcase
  end

  // stimulus
  task automatic start(input real offset);
    begin
      rst_n = 1'b0;
      #1;
      check_outputs;
      @(posedge clk);
      #offset;
      rst_n = 1'b1;
    end
  endtask

  task automatic run_frames(input integer frames);
    begin
      wait (position == 0);
      repeat (frames * FrameCycles + 1) @(posedge clk);
    end
  endtask

  task automatic check_total(input real current, input integer frames);
    integer index;
    integer total;
    real ideal;
    begin
      total = 0;
      for (index = 1; index <= frames; index = index + 1) total = total + sums[index];
      ideal = current * frames * FrameCycles * Period * 1e-9 / PacketCharge;
      $display("idet %0.0f nA: %0d packets in frames 2 to %0d, %0.1f from the charge", current * 1e9,
               total, frames + 1, ideal);
      if (total < ideal - 3.0 || total > ideal + 3.0) fail("packets", total, $rtoi(ideal));
    end
  endtask

  task automatic reset_in_frame(input integer cycles, input real fall, input real rise);
    begin
      repeat (cycles) @(posedge clk);
      #fall rst_n = 1'b0;
      #1 check_outputs;
      repeat (3) @(posedge clk);
      #rise rst_n = 1'b1;
    end
  endtask

  task automatic forced_case(input integer source, input real offset);
    begin
      use_model = 1'b0;
      pattern = source;
      start(offset);
      run_frames(3);
    end
  endtask

  task automatic loop_case(input real current);
    begin
      use_model = 1'b1;
      model.idet = current;
      start(7.0);
      run_frames(5);
      check_total(current, 4);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // forced fire
    forced_case(Never, 5.0);
    forced_case(Always, 25.0);
    forced_case(Edges, 5.0);
    forced_case(Random, 13.0);

    // reset in the middle of a frame, released 11 ns after a falling edge
    reset_in_frame(37, 27.0, 31.0);
    run_frames(3);

    // in a loop with the channel model
    loop_case(10e-9);
    loop_case(100e-9);
    loop_case(500e-9);
    loop_case(1e-6);

    // reset in the middle of a frame with the model
    reset_in_frame(52, 9.0, 5.0);
    run_frames(5);
    check_total(1e-6, 4);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
