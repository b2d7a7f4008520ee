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

  logic [2:0] ref_gray;
  logic [2:0] ref_binary;
  logic [2:0] gray_sync;
  logic [2:0] gray_last;
  logic ack_sync;
  logic [2:0] quiet;
  logic [2:0] quiet_next;

  // Reference edges in a 3-bit Gray count rather than a toggle, because during the search div8
  // can run at a third of the reference, and a toggle sampled that slowly can alias to no change.
  assign ref_binary = ref_gray ^ (ref_gray >> 1) ^ (ref_gray >> 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_gray <= '0;
    else ref_gray <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
  end

  // CDC: ref_gray, ref_clk to div_clk, two-flop synchroniser on each bit and change detector
  // (event). A sample taken while several bits move can read as no change once, which delays
  // the watchdog by one div8 period at most.
  for (genvar i = 0; i < 3; i++) begin : g_gray_sync
    pawl_sync u_sync (
      .clk(div_clk),
      .rst_n(div_rst_n),
      .d(ref_gray[i]),
      .q(gray_sync[i])
    );
  end

  // CDC: lost_ack, ref_clk to div_clk, two-flop synchroniser (handshake acknowledge)
  pawl_sync u_ack_sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .d(lost_ack),
    .q(ack_sync)
  );

  // div8 periods without a reference edge
  always_comb begin
    if (gray_sync != gray_last) quiet_next = 3'd0;
    else if (quiet == 3'(PERIODS)) quiet_next = quiet;
    else quiet_next = quiet + 3'd1;
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      gray_last <= '0;
      quiet <= '0;
      lost <= 1'b0;
    end else begin
      gray_last <= gray_sync;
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
