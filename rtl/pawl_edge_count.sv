// Counts div8 rising edges for the band search while the reference domain holds run high.
// run reaches div_clk through a synchroniser and returns as an acknowledge, so the reference
// domain reads the count only after the div_clk side has stopped and said so. The count is
// zero when the ring made no edge in the window, and it saturates at 127.
module pawl_edge_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       div_rst_n,
  input  logic       run,
  output logic       idle,
  output logic [6:0] count
);

  logic run_sync;
  logic counting;
  logic [6:0] edges;
  logic acknowledge;
  logic run_last;
  logic started;

  // CDC: run, ref_clk to div_clk, two-flop synchroniser (handshake request)
  pawl_sync u_run_sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .d(run),
    .q(run_sync)
  );

  // div_clk side
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      counting <= 1'b0;
      edges <= '0;
    end else begin
      counting <= run_sync;
      if (run_sync) begin
        if (!counting) edges <= 7'd1;
        else if (edges != 7'd127) edges <= edges + 7'd1;
      end
    end
  end

  // CDC: run_sync, div_clk to ref_clk, two-flop synchroniser (handshake acknowledge). edges
  // takes its last step on the div_clk edge at which run_sync falls, so it is already held
  // when the acknowledge starts to fall.
  pawl_sync u_ack_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(run_sync),
    .q(acknowledge)
  );

  // ref_clk side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_last <= 1'b0;
      started <= 1'b0;
    end else begin
      run_last <= run;
      if (run && !run_last) started <= 1'b0;
      else if (acknowledge) started <= 1'b1;
    end
  end

  assign idle = !acknowledge;

  // CDC: edges, div_clk to ref_clk, read only while the acknowledge is low, when it is held
  assign count = (!run && started && !acknowledge) ? edges : 7'd0;

endmodule
