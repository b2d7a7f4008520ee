// pawl-tune control logic: registers, sequencer and band search, lock detection and the
// reference watchdog. Most of it runs on ref_clk. The band count, the div8 edge count and the
// watchdog run on div_clk, which keeps going when the reference stops.
module pawl_ctrl #(
  // fine code of each coarse trial, {c3, c2, c1, unused}
  parameter logic [11:0] OVERLAP_FINE = {3'd0, 3'd0, 3'd0, 3'd0}
) (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       in_window,
  input  logic       timeout,
  input  logic       vc_lo,
  input  logic       vc_hi,
  output logic [1:0] coarse,
  output logic [2:0] fine,
  output logic       inj_en,
  output logic       cp_en,
  output logic       preset,
  output logic       fast,
  output logic       oe,
  output logic [1:0] icp_trim,
  output logic       lock,
  output logic [4:0] band,
  output logic       search_fail
);

  logic ref_rst_n;
  logic div_rst_n;

  logic enable;
  logic manual;
  logic free_run;
  logic [4:0] manual_band;
  logic [3:0] lock_count;
  logic [3:0] loss_count;
  logic reacquire;

  logic count_run;
  logic count_idle;
  logic [6:0] count;

  logic vc_lo_sync;
  logic vc_hi_sync;
  logic lock_hit;
  logic loss_hit;
  logic tracking;
  logic locked;

  logic lost;
  logic lost_sync;
  logic lost_ack;

  logic inj_request;
  logic cp_request;
  logic lock_request;

  // resets
  // CDC: rst_n, asynchronous, asserted at once and released on ref_clk and on div_clk
  pawl_reset_sync u_ref_reset (
    .clk(ref_clk),
    .rst_n(rst_n),
    .rst_sync_n(ref_rst_n)
  );

  pawl_reset_sync u_div_reset (
    .clk(div_clk),
    .rst_n(rst_n),
    .rst_sync_n(div_rst_n)
  );

  // registers
  pawl_regs u_regs (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .we(reg_we),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .enable(enable),
    .manual(manual),
    .free_run(free_run),
    .manual_band(manual_band),
    .icp_trim(icp_trim),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .reacquire(reacquire)
  );

  // vctrl window flags
  // CDC: vc_lo and vc_hi, asynchronous to ref_clk, two-flop synchroniser each
  pawl_sync u_vc_lo_sync (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .d(vc_lo),
    .q(vc_lo_sync)
  );

  pawl_sync u_vc_hi_sync (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .d(vc_hi),
    .q(vc_hi_sync)
  );

  // band count
  pawl_edge_count u_edge_count (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .run(count_run),
    .idle(count_idle),
    .count(count)
  );

  // lock detection
  pawl_lock_detect u_lock_detect (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .in_window(in_window),
    .timeout(timeout),
    .active(tracking),
    .locked(locked),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .lock_hit(lock_hit),
    .loss_hit(loss_hit)
  );

  // reference watchdog
  pawl_watchdog u_watchdog (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .lost_ack(lost_ack),
    .lost(lost),
    .lost_sync(lost_sync)
  );

  // sequencer
  pawl_sequencer #(
    .OVERLAP_FINE(OVERLAP_FINE)
  ) u_sequencer (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(enable),
    .manual(manual),
    .free_run(free_run),
    .manual_band(manual_band),
    .reacquire(reacquire),
    .count_run(count_run),
    .count_idle(count_idle),
    .count(count),
    .vc_lo(vc_lo_sync),
    .vc_hi(vc_hi_sync),
    .lock_hit(lock_hit),
    .loss_hit(loss_hit),
    .ref_lost(lost_sync),
    .lost_ack(lost_ack),
    .coarse(coarse),
    .fine(fine),
    .inj_en(inj_request),
    .cp_en(cp_request),
    .preset(preset),
    .fast(fast),
    .oe(oe),
    .lock(lock_request),
    .search_fail(search_fail),
    .tracking(tracking),
    .locked(locked)
  );

  // CDC: lost, a div_clk flop, gates these ref_clk flops with no synchroniser. lost rises only
  // while the reference is stopped and falls only after the ref_clk side has cleared all three,
  // so the AND gates never see both inputs move at once.
  assign inj_en = inj_request && !lost;
  assign cp_en = cp_request && !lost;
  assign lock = lock_request && !lost;

  assign band = {coarse, fine};

endmodule
