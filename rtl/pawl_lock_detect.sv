// Lock and loss-of-lock detection on the pfd's in_window flag, in the ref_clk domain.
// A reference period counts only if div8 made exactly one rising edge in it and its window did not
// end on selgen's time-out. The period after a timed-out window is passed over, because the analog
// side commits nothing in it and its comparison says nothing about the loop.
// Lock is declared after the lock count of counted periods in window in a row. In lock, every
// period that is not passed over and not good is a miss, and the loss count of misses among the
// last 64 periods drops lock.
module pawl_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       div_rst_n,
  input  logic       in_window,
  input  logic       timeout,
  input  logic       active,
  input  logic       locked,
  input  logic [3:0] lock_count,
  input  logic [3:0] loss_count,
  output logic       lock_hit,
  output logic       loss_hit
);

  logic [1:0] div_gray;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic [1:0] edges;
  logic counted;
  logic [1:0] timeout_gray;
  logic [1:0] timeout_sync;
  logic [1:0] timeout_last;
  logic [1:0] timeouts;
  logic expired;
  logic expired_last;
  logic skipped;
  logic window_fall;
  logic window_sync;
  logic good;
  logic miss;
  logic [6:0] streak;
  logic [63:0] history;
  logic [6:0] misses;
  logic [6:0] misses_next;

  // div8 edges, 00 01 11 10
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) div_gray <= '0;
    else div_gray <= {div_gray[0], !div_gray[1]};
  end

  // CDC: div_gray, div_clk to ref_clk, two-flop synchroniser on each bit and step detector
  // (event). In lock one bit moves a period, about half a period from the reference edge.
  for (genvar i = 0; i < 2; i++) begin : g_gray_sync
    pawl_sync u_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(div_gray[i]),
      .q(gray_sync[i])
    );
  end

  assign edges = {gray_sync[1], ^gray_sync} - {gray_last[1], ^gray_last};

  // selgen's time-outs, 00 01 11 10
  // The pulse is only 0.1 to 2 ns long and can come every period, so it clocks a Gray count that
  // the reference domain samples, as for div8. Its reset is released on ref_clk, asynchronously
  // to timeout, which at worst loses one count long before tracking starts.
  always_ff @(posedge timeout or negedge rst_n) begin
    if (!rst_n) timeout_gray <= '0;
    else timeout_gray <= {timeout_gray[0], !timeout_gray[1]};
  end

  // CDC: timeout_gray, timeout to ref_clk, two-flop synchroniser on each bit and step detector
  // (event). A time-out rises 0.4 of a period after sel at the earliest, inside the period whose
  // window it ends, so it lines up with that period's div8 edge.
  for (genvar i = 0; i < 2; i++) begin : g_timeout_sync
    pawl_sync u_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(timeout_gray[i]),
      .q(timeout_sync[i])
    );
  end

  assign timeouts = {timeout_sync[1], ^timeout_sync} - {timeout_last[1], ^timeout_last};

  // CDC: in_window, asynchronous to ref_clk, taken on the falling edge and then through a two-flop
  // synchroniser. It is read mid-period because a window that waits for a missing reference edge
  // clears in_window well before that edge, and a rising-edge sample would charge the clearing to
  // the period before.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) window_fall <= 1'b0;
    else window_fall <= in_window;
  end

  pawl_sync u_window_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(window_fall),
    .q(window_sync)
  );

  // in_window changes just after the reference edge that ends the period it describes, while div8
  // and timeout rise inside that period, so we delay their flags by one period to line them up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_last <= '0;
      counted <= 1'b0;
      timeout_last <= '0;
      expired <= 1'b0;
      expired_last <= 1'b0;
    end else begin
      gray_last <= gray_sync;
      counted <= edges == 2'd1;
      timeout_last <= timeout_sync;
      expired <= timeouts != 2'd0;
      expired_last <= expired;
    end
  end

  assign skipped = expired_last && !expired;
  assign good = counted && window_sync && !expired && !skipped;
  assign miss = !good && !skipped;

  // lock
  // A period with no div8 edge or two, and not timed out, leaves the streak where it was.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) streak <= '0;
    else if (!active || locked) streak <= '0;
    else if (good) begin
      if (streak != 7'd127) streak <= streak + 7'd1;
    end else if (!skipped && (counted || expired)) streak <= '0;
  end

  assign lock_hit = active && !locked && good && streak >= {lock_count, 3'b111};

  // loss of lock
  assign misses_next = misses + 7'(miss) - 7'(history[63]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      misses <= '0;
    end else if (!locked) begin
      history <= '0;
      misses <= '0;
    end else begin
      history <= {history[62:0], miss};
      misses <= misses_next;
    end
  end

  assign loss_hit = locked && misses_next > 7'(loss_count);

endmodule
