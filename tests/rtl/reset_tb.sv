`timescale 1ps / 1ps
// Reset test of pawl_ctrl: X and Z on any output after the first reset, over resets in every sequencer state
module reset_tb;

  localparam int REF_HALF = 800;
  localparam int SAMPLE_STEP = 50;
  localparam int STATE_LIMIT = 4000;
  localparam int SEED = 20261222;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       in_window = 1'b1;
  logic       timeout = 1'b0;
  logic       vc_lo = 1'b0;
  logic       vc_hi = 1'b0;
  logic [1:0] coarse;
  logic [2:0] fine;
  logic       inj_en;
  logic       cp_en;
  logic       preset;
  logic       fast;
  logic       oe;
  logic [1:0] icp_trim;
  logic       lock;
  logic [4:0] band;
  logic       search_fail;

  pawl_ctrl dut (.*);

  // clocks
  // The ring runs 1.3 times faster a coarse code and 1.07 a fine code, on target at (2, 4).
  // With injection on and the reference running, div8 follows the reference.
  bit ref_running = 1'b0;
  bit div_running = 1'b0;
  int seed = SEED;

  function automatic real div_half();
    if (inj_en === 1'b1 && ref_running) return REF_HALF;
    return REF_HALF / ((1.3 ** (real'(coarse) - 2.0)) * (1.07 ** (real'(fine) - 4.0)));
  endfunction

  always begin
    #(REF_HALF);
    if (ref_running) ref_clk = !ref_clk;
  end

  always begin
    #(div_half());
    if (div_running) div_clk = !div_clk;
  end

  // A time-out pulse now and then, free of both clocks, so its count runs through the resets too
  always begin
    #(97 * 2 * REF_HALF + 313);
    timeout = 1'b1;
    #(1000);
    timeout = 1'b0;
  end

  // samples
  bit checking = 1'b0;
  int samples = 0;
  int unknown = 0;

  always begin
    #(SAMPLE_STEP);
    if (checking) begin
      samples += 1;
      unknown += int'($isunknown(coarse)) + int'($isunknown(fine)) + int'($isunknown(inj_en))
                 + int'($isunknown(cp_en)) + int'($isunknown(preset)) + int'($isunknown(fast))
                 + int'($isunknown(oe)) + int'($isunknown(icp_trim)) + int'($isunknown(lock))
                 + int'($isunknown(band)) + int'($isunknown(search_fail));
    end
  end

  // helpers
  int unreached = 0;
  int resets = 0;

  task automatic ref_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(posedge ref_clk);
    #100;
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #100;
    reg_we = 1'b0;
  endtask

  task automatic wait_state(input string name);
    int cycles;
    cycles = 0;
    while (dut.u_sequencer.state.name() != name && cycles < STATE_LIMIT) begin
      if (ref_running) @(posedge ref_clk);
      else #(2 * REF_HALF);
      cycles += 1;
    end
    if (dut.u_sequencer.state.name() != name) begin
      unreached += 1;
      $display("unreached_state = %s", name);
    end
  endtask

  task automatic stop_ref(input logic level);
    wait (ref_clk == level);
    ref_running = 1'b0;
  endtask

  task automatic stop_div(input logic level);
    wait (div_clk == level);
    div_running = 1'b0;
  endtask

  // A reset pulse at an arbitrary point of the period, with the clocks in one of five conditions
  // while it is held, and released with both running.
  task automatic pulse_reset();
    int condition;
    condition = resets % 5;
    resets += 1;
    #($urandom(seed) % (2 * REF_HALF));
    seed += 1;
    rst_n = 1'b0;
    case (condition)
      1: stop_ref(1'b0);
      2: stop_ref(1'b1);
      3: stop_div(1'b1);
      4: begin
        stop_ref(1'b1);
        stop_div(1'b0);
      end
      default: ;
    endcase
    #(10 * REF_HALF);
    ref_running = 1'b1;
    div_running = 1'b1;
    #(6 * REF_HALF + $urandom(seed) % (2 * REF_HALF));
    seed += 1;
    rst_n = 1'b1;
  endtask

  task automatic reset_in(input string name);
    wait_state(name);
    pulse_reset();
  endtask

  initial begin
    // first reset with both clocks stopped, then div8 alone, released before the reference starts
    #100;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    #(10 * REF_HALF);
    div_running = 1'b1;
    #(10 * REF_HALF);
    rst_n = 1'b1;
    #(10 * REF_HALF);
    ref_running = 1'b1;

    // automatic acquisition
    reset_in("BIAS");
    reset_in("GATE");
    reset_in("SETTLE");
    reset_in("COUNT");
    reset_in("READ");
    reset_in("CAPTURE");
    reset_in("TRACK");
    reset_in("LOCKED");
    wait_state("LOCKED");
    $display("locked_band = %0d %0d", coarse, fine);

    // reference stopped in lock, then back
    stop_ref(1'b0);
    #(40 * REF_HALF);
    ref_running = 1'b1;
    reset_in("LOST");

    // retries until the search fails
    wait_state("TRACK");
    vc_hi = 1'b1;
    reset_in("FAIL");
    vc_hi = 1'b0;

    // register modes
    ref_cycles(4);
    write_reg(3'd0, 8'h00);
    reset_in("IDLE");
    ref_cycles(4);
    write_reg(3'd0, 8'h09);
    reset_in("FREE_WAIT");
    ref_cycles(4);
    write_reg(3'd0, 8'h0d);
    reset_in("FREE");
    ref_cycles(4);
    write_reg(3'd1, 8'h0b);
    write_reg(3'd2, 8'h01);
    write_reg(3'd3, 8'h10);
    write_reg(3'd0, 8'h05);
    wait_state("LOCKED");
    pulse_reset();

    // reset held across a stopped reference, released while it is still stopped
    ref_cycles(200);
    stop_ref(1'b1);
    rst_n = 1'b0;
    #(20 * REF_HALF);
    rst_n = 1'b1;
    #(20 * REF_HALF);
    ref_running = 1'b1;
    ref_cycles(100);

    // and the same with div8 stopped
    stop_div(1'b1);
    rst_n = 1'b0;
    #(20 * REF_HALF);
    rst_n = 1'b1;
    ref_cycles(100);
    div_running = 1'b1;
    ref_cycles(100);

    checking = 1'b0;
    $display("resets = %0d", resets);
    $display("unreached_states = %0d", unreached);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
