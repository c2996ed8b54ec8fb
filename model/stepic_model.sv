`timescale 1ns / 1ps

module stepic_model (input wire clk, input wire int_reset, input wire fire_en, output reg fire);
  real idet;
  real res;

  // design values, each replaced by a plusarg of the same name
  real packet_fired_fc = 50.0;
  real packet_quiet_fc = 50.0;
  real cfb_ff = 200.0;
  real vg_load_ff = 300.0;
  real ota_gain_db = 70.0;
  real ota_offset_mv = 0.0;
  real settle_tau_ns = 4.5;
  real comparator_offset_mv = 0.0;
  real comparator_lag_ns = 1.4;
  real follower_gain = 0.838;
  real follower_mid_v = 0.66;
  real leakage_na = 0.0;
  real vth_v = 0.80;
  real vcm_v = 0.55;
  real fire_delay_ns = 3.0;
  real res_lag_ns = 0.0;

  // the follower's gain and offset are taken at this OUT
  localparam real FOLLOWER_POINT = 0.80;

  real out;
  real unsettled;
  real charge;
  real current_held;
  real period;
  real share;
  real step;
  real seen;
  realtime last_change;
  realtime last_edge;
  reg reset_held;
  reg decision;
  reg fired_before;

  function real vg_level;
    vg_level = vcm_v + 1e-3 * ota_offset_mv;
  endfunction

  function real follower(input real level);
    follower = follower_mid_v + follower_gain * (level - FOLLOWER_POINT);
  endfunction

  // RES trails the detector current by res_lag_ns: VG's own error across the detector's
  // capacitance while OUT ramps, and the follower's delay
  function real lagging(input real current);
    lagging = share * current * 1e-9 * res_lag_ns / (1e-15 * cfb_ff);
  endfunction

  // charge into VG since the last call, with the current and reset that held over that time
  task collect;
    begin
      if (!reset_held)
        charge = charge + (current_held + 1e-9 * leakage_na) * 1e-9 * ($realtime - last_change);
      last_change = $realtime;
      current_held = idet;
      reset_held = int_reset;
      if (reset_held) begin
        out = vg_level();
        unsettled = 0.0;
        charge = 0.0;
      end
    end
  endtask

  task read_plusargs;
    begin
      if ($value$plusargs("packet_fired_fc=%f", packet_fired_fc)) ;
      if ($value$plusargs("packet_quiet_fc=%f", packet_quiet_fc)) ;
      if ($value$plusargs("cfb_ff=%f", cfb_ff)) ;
      if ($value$plusargs("vg_load_ff=%f", vg_load_ff)) ;
      if ($value$plusargs("ota_gain_db=%f", ota_gain_db)) ;
      if ($value$plusargs("ota_offset_mv=%f", ota_offset_mv)) ;
      if ($value$plusargs("settle_tau_ns=%f", settle_tau_ns)) ;
      if ($value$plusargs("comparator_offset_mv=%f", comparator_offset_mv)) ;
      if ($value$plusargs("comparator_lag_ns=%f", comparator_lag_ns)) ;
      if ($value$plusargs("follower_gain=%f", follower_gain)) ;
      if ($value$plusargs("follower_mid_v=%f", follower_mid_v)) ;
      if ($value$plusargs("leakage_na=%f", leakage_na)) ;
      if ($value$plusargs("vth_v=%f", vth_v)) ;
      if ($value$plusargs("vcm_v=%f", vcm_v)) ;
      if ($value$plusargs("fire_delay_ns=%f", fire_delay_ns)) ;
      if ($value$plusargs("res_lag_ns=%f", res_lag_ns)) ;
    end
  endtask

  initial begin
    read_plusargs();
    if (cfb_ff <= 0.0 || settle_tau_ns <= 0.0 || fire_delay_ns <= 0.0 || fire_delay_ns >= 20.0
        || res_lag_ns < 0.0) begin
      $display("stepic_model: parameter out of range");
      $finish(1);
    end

    // all charge into VG lands on Cfb except what the amplifier's finite gain leaves at VG
    share = 1.0 / (1.0 + (1.0 + vg_load_ff / cfb_ff) / 10.0 ** (ota_gain_db / 20.0));

    idet = 0.0;
    current_held = 0.0;
    charge = 0.0;
    unsettled = 0.0;
    period = 40.0;
    last_change = 0.0;
    last_edge = -1.0;
    reset_held = 1'b0;
    fire = 1'b0;
    fired_before = 1'b0;
    decision = 1'b0;
    out = vg_level();
    res = follower(out);
  end

  always @(idet or int_reset) collect();

  always @(posedge clk) begin
    collect();
    if (last_edge >= 0.0) period = $realtime - last_edge;
    last_edge = $realtime;

    // the cycle's charge on Cfb
    out = out - share * charge / (1e-15 * cfb_ff);
    charge = 0.0;

    // comparator, through its input filter one lag behind a falling OUT
    seen = out - unsettled + share * (current_held + 1e-9 * leakage_na) / (1e-15 * cfb_ff)
           * 1e-9 * comparator_lag_ns;
    decision = seen < vth_v + 1e-3 * comparator_offset_mv;

    // RES as it stands just ahead of the edge
    res = follower(out - unsettled + lagging(current_held));
    unsettled = 0.0;

    // FIRE latch and packet
    #(fire_delay_ns);
    collect();
    fire = decision && fire_en;
    if (fire && !reset_held) begin
      step = share * 1e-15 * (fired_before ? packet_fired_fc : packet_quiet_fc) / (1e-15 * cfb_ff);
      out = out + step;
      unsettled = step * $exp(-(period - fire_delay_ns) / settle_tau_ns);
    end
    fired_before = fire;
  end

  // RES for the end of the cycle, from the current that holds now; the next edge sets it exactly
  always @(negedge clk) begin
    collect();
    if (!reset_held && last_edge >= 0.0)
      res = follower(out - unsettled + lagging(current_held) - share * (charge + (current_held
            + 1e-9 * leakage_na) * 1e-9 * (last_edge + period - $realtime)) / (1e-15 * cfb_ff));
  end
endmodule
