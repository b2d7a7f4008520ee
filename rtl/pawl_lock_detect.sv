// Lock and loss-of-lock detection on the pfd's in_window flag, in the ref_clk domain.
// A reference period counts only if div8 made exactly one rising edge in it, seen as one step of a
// 2-bit Gray count on div_clk, so a stale in_window with no ring edge at the pfd can neither build
// nor hold lock.
// Lock is declared after the lock count of counted periods in window in a row. In lock, a period
// that is not counted or not in window is a miss, and the loss count of misses among the last 64
// periods drops lock.
module pawl_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       div_rst_n,
  input  logic       in_window,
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
  logic window_sync;
  logic good;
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

  // CDC: in_window, asynchronous to ref_clk, two-flop synchroniser
  pawl_sync u_window_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(in_window),
    .q(window_sync)
  );

  // in_window changes at the reference edge that ends the period it describes, while div8
  // rises mid-period, so we delay the edge flag by one period to line the two up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_last <= '0;
      counted <= 1'b0;
    end else begin
      gray_last <= gray_sync;
      counted <= edges == 2'd1;
    end
  end

  assign good = counted && window_sync;

  // lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) streak <= '0;
    else if (!active || locked) streak <= '0;
    else if (counted) begin
      if (!window_sync) streak <= '0;
      else if (streak != 7'd127) streak <= streak + 7'd1;
    end
  end

  assign lock_hit = active && !locked && good && streak >= {lock_count, 3'b111};

  // loss of lock
  assign misses_next = misses + 7'(!good) - 7'(history[63]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      misses <= '0;
    end else if (!locked) begin
      history <= '0;
      misses <= '0;
    end else begin
      history <= {history[62:0], !good};
      misses <= misses_next;
    end
  end

  assign loss_hit = locked && misses_next > 7'(loss_count);

endmodule
