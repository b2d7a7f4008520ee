// Register block, written on ref_clk, with no read port
module pawl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic       enable,
  output logic       manual,
  output logic       free_run,
  output logic [4:0] manual_band,
  output logic [1:0] icp_trim,
  output logic [3:0] lock_count,
  output logic [3:0] loss_count,
  output logic       reacquire
);

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_PUMP = 3'd2;
  localparam logic [2:0] ADDR_LOCKCFG = 3'd3;

  // A restart, a new mode, or a new band while the band is manual
  logic mode_change;
  logic band_change;

  assign mode_change = we && addr == ADDR_CTRL
                       && (wdata[1] || wdata[0] != enable || wdata[2] != manual || wdata[3] != free_run);
  assign band_change = we && addr == ADDR_BAND && manual && wdata[4:0] != manual_band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b1;
      manual <= 1'b0;
      free_run <= 1'b0;
      manual_band <= 5'b10_100;
      icp_trim <= 2'b10;
      lock_count <= 4'd7;
      loss_count <= 4'd7;
      reacquire <= 1'b0;
    end else begin
      reacquire <= mode_change || band_change;

      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            enable <= wdata[0];
            manual <= wdata[2];
            free_run <= wdata[3];
          end
          ADDR_BAND: manual_band <= wdata[4:0];
          ADDR_PUMP: icp_trim <= wdata[1:0];
          ADDR_LOCKCFG: begin
            lock_count <= wdata[3:0];
            loss_count <= wdata[7:4];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
