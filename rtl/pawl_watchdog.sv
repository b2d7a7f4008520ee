// Reference watchdog on div_clk, which keeps running when a stopped reference freezes the
// ref_clk domain. After the set number of div8 periods without a reference edge it raises lost,
// which the top level uses to drop lock, cp_en and inj_en at once. lost holds until the reference
// domain has turned those off itself and acknowledged, so they cannot come back on a glitch when
// the reference returns.
module pawl_watchdog #(
  parameter int PERIODS = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic lost_ack,
  output logic lost,
  output logic lost_sync
);

  logic ref_toggle;
  logic toggle_sync;
  logic toggle_last;
  logic ack_sync;
  logic [2:0] quiet;
  logic [2:0] quiet_next;

  // reference edge toggle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= !ref_toggle;
  end

  // CDC: ref_toggle, ref_clk to div_clk, two-flop synchroniser and change detector (event)
  pawl_sync u_toggle_sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .d(ref_toggle),
    .q(toggle_sync)
  );

  // CDC: lost_ack, ref_clk to div_clk, two-flop synchroniser (handshake acknowledge)
  pawl_sync u_ack_sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .d(lost_ack),
    .q(ack_sync)
  );

  // div8 periods without a reference edge
  always_comb begin
    if (toggle_sync != toggle_last) quiet_next = 3'd0;
    else if (quiet == 3'(PERIODS)) quiet_next = quiet;
    else quiet_next = quiet + 3'd1;
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_last <= 1'b0;
      quiet <= '0;
      lost <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      quiet <= quiet_next;
      if (ack_sync) lost <= 1'b0;
      else if (quiet_next == 3'(PERIODS)) lost <= 1'b1;
    end
  end

  // CDC: lost, div_clk to ref_clk, two-flop synchroniser (handshake request)
  pawl_sync u_lost_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(lost),
    .q(lost_sync)
  );

endmodule
