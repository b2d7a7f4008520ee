// Start-up sequencer, band search and retries of the pawl-tune loop, on ref_clk.
// After the bias wait it runs two coarse steps at mid-range with fine at the overlap centre, then
// three fine steps at the fast tap that keep the slowest code counting at least 66, and captures
// with injection alone before the pump takes over. vctrl at either end of the control range steps
// the band and captures again, and every band or mode change first closes the output gate.
module pawl_sequencer #(
  parameter int         BIAS_PERIODS = 16,
  parameter int         SETTLE_PERIODS = 1,
  parameter int         FREE_PERIODS = 4,
  parameter int         COUNT_PERIODS = 64,
  parameter int         CAPTURE_PERIODS = 16,
  parameter int         GATE_PERIODS = 2,
  parameter int         HANDSHAKE_LIMIT = 32,
  parameter int         COARSE_TARGET = 64,
  parameter int         FINE_FLOOR = 66,
  parameter int         TOP_CEILING = 70,
  parameter int         RETRY_LIMIT = 2,
  parameter int         TRACK_LIMIT = 192,
  parameter logic [11:0] OVERLAP_FINE = {3'd0, 3'd0, 3'd0, 3'd0}
) (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       enable,
  input  logic       manual,
  input  logic       free_run,
  input  logic [4:0] manual_band,
  input  logic       reacquire,

  // edge count
  output logic       count_run,
  input  logic       count_idle,
  input  logic [6:0] count,

  // loop status, synchronised
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       lock_hit,
  input  logic       loss_hit,
  input  logic       ref_lost,
  output logic       lost_ack,

  // analog controls and flags
  output logic [1:0] coarse,
  output logic [2:0] fine,
  output logic       inj_en,
  output logic       cp_en,
  output logic       preset,
  output logic       fast,
  output logic       oe,
  output logic       lock,
  output logic       search_fail,
  output logic       tracking,
  output logic       locked
);

  typedef enum logic [3:0] {
    BIAS,
    GATE,
    IDLE,
    FREE_WAIT,
    FREE,
    SETTLE,
    COUNT,
    READ,
    CAPTURE,
    TRACK,
    LOCKED,
    LOST,
    FAIL
  } state_t;

  // what GATE does once the output gate is closed
  typedef enum logic [2:0] {
    START,
    RECAPTURE,
    FINE_STEP,
    COARSE_STEP,
    GIVE_UP
  } action_t;

  state_t state;
  action_t action;
  logic [6:0] timer;
  logic searching;
  logic fine_phase;
  logic [1:0] bit_index;
  logic bottom_check;
  logic top_check;
  logic step_down;
  logic stepped_down;
  logic [1:0] retries;
  logic [7:0] track_timer;

  logic slow_coarse;
  logic slow_fine;
  logic [2:0] fine_level;
  logic fine_at_end;
  logic coarse_at_end;

  assign tracking = state == TRACK || state == LOCKED;
  assign locked = state == LOCKED;

  // search decisions on the last count
  assign slow_coarse = count <= 7'(COARSE_TARGET);
  assign slow_fine = count < 7'(FINE_FLOOR);
  assign fine_level = slow_fine ? fine : fine & ~(3'd1 << bit_index);

  // retry direction: vc_hi wants a slower band
  assign fine_at_end = vc_hi ? fine == 3'd0 : fine == 3'd7;
  assign coarse_at_end = vc_hi ? coarse == 2'd0 : coarse == 2'd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      action <= START;
      timer <= '0;
      searching <= 1'b0;
      fine_phase <= 1'b0;
      bit_index <= '0;
      bottom_check <= 1'b0;
      top_check <= 1'b0;
      step_down <= 1'b0;
      stepped_down <= 1'b0;
      retries <= '0;
      track_timer <= '0;
      coarse <= 2'b10;
      fine <= OVERLAP_FINE[6 +: 3];
      count_run <= 1'b0;
      inj_en <= 1'b0;
      cp_en <= 1'b0;
      preset <= 1'b1;
      fast <= 1'b0;
      oe <= 1'b0;
      lock <= 1'b0;
      search_fail <= 1'b0;
      lost_ack <= 1'b0;
    end else begin
      if (timer != 7'd127) timer <= timer + 7'd1;

      // Acknowledge a lost reference only once inj_en, cp_en and lock are low here, because the
      // watchdog lets them through again as soon as it sees the acknowledge.
      lost_ack <= ref_lost && !inj_en && !cp_en && !lock;

      if (reacquire && state != BIAS) begin
        state <= GATE;
        action <= START;
        timer <= '0;
        count_run <= 1'b0;
        oe <= 1'b0;
        lock <= 1'b0;
      end else if (ref_lost && (inj_en || cp_en || lock)) begin
        state <= LOST;
        if (state != GATE) action <= RECAPTURE;
        inj_en <= 1'b0;
        cp_en <= 1'b0;
        oe <= 1'b0;
        lock <= 1'b0;
      end else begin
        case (state)
          BIAS: begin
            // The gate has been closed since reset, so GATE moves on at its next edge.
            if (timer == 7'(BIAS_PERIODS - 1)) begin
              state <= GATE;
              timer <= 7'(GATE_PERIODS - 1);
            end
          end

          GATE: begin
            oe <= 1'b0;
            lock <= 1'b0;
            if (timer >= 7'(GATE_PERIODS - 1)) begin
              timer <= '0;
              inj_en <= 1'b0;
              cp_en <= 1'b0;
              preset <= 1'b1;
              fast <= 1'b1;
              searching <= 1'b0;
              state <= SETTLE;

              case (action)
                START: begin
                  retries <= '0;
                  stepped_down <= 1'b0;
                  search_fail <= 1'b0;
                  if (!enable) begin
                    state <= IDLE;
                    fast <= 1'b0;
                  end else if (free_run) begin
                    state <= FREE_WAIT;
                    fast <= 1'b0;
                    if (manual) {coarse, fine} <= manual_band;
                  end else if (manual) begin
                    {coarse, fine} <= manual_band;
                  end else begin
                    coarse <= 2'b10;
                    fine <= OVERLAP_FINE[6 +: 3];
                    fast <= 1'b0;
                    searching <= 1'b1;
                    fine_phase <= 1'b0;
                    bit_index <= 2'd1;
                  end
                end

                FINE_STEP: fine <= step_down ? fine - 3'd1 : fine + 3'd1;

                // The fine steps open at the binary midpoint 3'b100. Stepping down, code 7 is
                // measured first, as it is the likely answer just below the code that ran out.
                COARSE_STEP: begin
                  coarse <= step_down ? coarse - 2'd1 : coarse + 2'd1;
                  stepped_down <= step_down;
                  top_check <= step_down;
                  fine <= step_down ? 3'd7 : 3'b100;
                  searching <= 1'b1;
                  fine_phase <= 1'b1;
                  bit_index <= 2'd2;
                  bottom_check <= 1'b0;
                end

                GIVE_UP: begin
                  state <= FAIL;
                  fast <= 1'b0;
                  search_fail <= 1'b1;
                end

                default: ;
              endcase
            end
          end

          FREE_WAIT: begin
            if (timer == 7'(FREE_PERIODS - 1)) begin
              state <= FREE;
              oe <= 1'b1;
            end
          end

          SETTLE: begin
            // Hold off while the watchdog has the reference lost, and start a count only once
            // the previous window's handshake has ended, unless the ring has stopped.
            if (ref_lost) timer <= '0;
            else if (8'(timer) + 8'd1 >= 8'(SETTLE_PERIODS)
                     && (!searching || count_idle || timer >= 7'(HANDSHAKE_LIMIT - 1))) begin
              timer <= '0;
              if (searching) begin
                state <= COUNT;
                count_run <= 1'b1;
              end else begin
                state <= CAPTURE;
                inj_en <= 1'b1;
              end
            end
          end

          COUNT: begin
            if (ref_lost) begin
              state <= SETTLE;
              timer <= '0;
              count_run <= 1'b0;
            end else if (timer == 7'(COUNT_PERIODS - 1)) begin
              state <= READ;
              timer <= '0;
              count_run <= 1'b0;
            end
          end

          READ: begin
            if (ref_lost) begin
              state <= SETTLE;
              timer <= '0;
            end else if (count_idle || timer >= 7'(HANDSHAKE_LIMIT - 1)) begin
              state <= SETTLE;
              timer <= '0;

              // coarse steps, bit 1 then bit 0, keeping a bit whose code is not fast
              if (!fine_phase) begin
                if (!slow_coarse) coarse[bit_index[0]] <= 1'b0;
                if (bit_index != 2'd0) begin
                  bit_index <= 2'd0;
                  coarse[0] <= 1'b1;
                  fine <= slow_coarse ? OVERLAP_FINE[9 +: 3] : OVERLAP_FINE[3 +: 3];
                end else begin
                  fine_phase <= 1'b1;
                  bit_index <= 2'd2;
                  bottom_check <= 1'b0;
                  fine <= 3'b100;
                  fast <= 1'b1;
                end

              // Code 7 is kept when it counts under 70, at most 9.4% fast. Code 6, about 7%
              // slower, would count under 66 then, so the binary steps would mostly end there
              // too, and this saves two steps of a retry.
              end else if (top_check) begin
                top_check <= 1'b0;
                if (count < 7'(TOP_CEILING)) searching <= 1'b0;
                else fine <= 3'b100;

              // Fine steps find the fastest code that is slow, and keep the next code up. Code 0
              // is measured only when code 1 was fast enough, as a fourth step.
              end else if (bottom_check) begin
                fine <= slow_fine ? 3'd1 : 3'd0;
                searching <= 1'b0;
              end else if (bit_index != 2'd0) begin
                fine <= fine_level | (3'd1 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
              end else if (fine_level == 3'd0) begin
                fine <= 3'd0;
                bottom_check <= 1'b1;
              // Code 7 slow at the fast tap would start the ring slow, so the next coarse code
              // is searched instead, and at coarse 3 the target is out of reach. After a retry
              // that stepped coarse down, the code above has already run out at vhi, so we keep
              // code 7, which the band plan puts above that code's vhi end at the fast tap.
              end else if (fine_level == 3'd7 && stepped_down) begin
                fine <= 3'd7;
                searching <= 1'b0;
              end else if (fine_level == 3'd7) begin
                state <= GATE;
                timer <= 7'(GATE_PERIODS - 1);
                step_down <= 1'b0;
                if (coarse == 2'd3) action <= GIVE_UP;
                else action <= COARSE_STEP;
              end else begin
                fine <= fine_level + 3'd1;
                searching <= 1'b0;
              end
            end
          end

          CAPTURE: begin
            // preset released and pump on together, just after this reference edge
            track_timer <= '0;
            if (timer == 7'(CAPTURE_PERIODS - 1)) begin
              state <= TRACK;
              preset <= 1'b0;
              cp_en <= 1'b1;
            end
          end

          TRACK, LOCKED: begin
            if (state == TRACK && track_timer != 8'(TRACK_LIMIT)) track_timer <= track_timer + 8'd1;

            if ((vc_lo || vc_hi) && !manual) begin
              state <= GATE;
              timer <= '0;
              oe <= 1'b0;
              lock <= 1'b0;
              step_down <= vc_hi;
              if (retries == 2'(RETRY_LIMIT) || (fine_at_end && coarse_at_end)) begin
                action <= GIVE_UP;
              end else begin
                retries <= retries + 2'd1;
                if (fine_at_end) action <= COARSE_STEP;
                else action <= FINE_STEP;
              end
            // A loop that neither locks nor reaches a limit, for example one that never sees a
            // reference edge inside its window, captures again and counts it as a retry.
            end else if (state == TRACK && track_timer == 8'(TRACK_LIMIT) && !manual) begin
              state <= GATE;
              timer <= '0;
              oe <= 1'b0;
              lock <= 1'b0;
              if (retries == 2'(RETRY_LIMIT)) begin
                action <= GIVE_UP;
              end else begin
                retries <= retries + 2'd1;
                action <= RECAPTURE;
              end
            end else if (state == TRACK && lock_hit) begin
              state <= LOCKED;
              lock <= 1'b1;
              oe <= 1'b1;
              retries <= '0;
            end else if (state == LOCKED && loss_hit) begin
              state <= TRACK;
              track_timer <= '0;
              lock <= 1'b0;
            end
          end

          LOST: begin
            if (!ref_lost && !lost_ack) begin
              state <= GATE;
              timer <= '0;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
