// Read sequencer, ring counter and trim register of the lerbti wear sensor.

`timescale 1ns / 1ps

module lerbti_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_clk,
  input  logic        stress_en,
  input  logic        start,
  input  logic [3:0]  gate_log2,
  input  logic [3:0]  settle_log2,
  input  logic        calibrate,
  input  logic        trim_load,
  input  logic [5:0]  trim_in,
  input  logic [15:0] cal_in,
  output logic        stress,
  output logic        ring_en,
  output logic [5:0]  trim,
  output logic [15:0] count,
  output logic        done,
  output logic        overflow,
  output logic [15:0] cal_count,
  output logic        frozen
);

  localparam logic [5:0]  TRIM_RESET   = 6'd32;  // mid-scale
  localparam logic [14:0] RING_EN_LEAD = 15'd8;  // ring_en leads the gate by 8 cycles
  localparam logic [14:0] ACK_WAIT     = 15'd15; // ack must fall within 16 cycles
  localparam logic [15:0] CAL_TARGET   = 16'd40000;
  localparam logic [3:0]  CAL_GATE     = 4'd12;  // 4096-cycle trials

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_GATE,
    S_CLOSE,
    S_TRIAL,
    S_FREEZE
  } state_t;

  // CLK DOMAIN
  state_t      state;
  logic [14:0] timer;      // down-counter of the settle, the gate and the ack wait
  logic [3:0]  gate_n;     // gate exponent held for the running read
  logic        gate;       // clk-domain gate
  logic        armed;      // start has been low since the last read began
  logic        ack_s1;
  logic        ack;
  logic        ack_d;
  logic        ack_rose;   // ack rose during the gate

  // CALIBRATION SEARCH
  logic        searching;
  logic [5:0]  trial_bit;     // bit under trial, MSB first
  logic [15:0] trial_count;
  logic        trial_ovf;
  logic [15:0] keep_count;    // count of the last kept trial, which is the final code
  logic [15:0] reject_count;  // count of the last rejected trial, which is the final code plus one
  logic        trial_keep;

  // RING DOMAIN
  logic        gate_s1;
  logic        gate_sync;
  logic        gate_sync_d;
  logic [15:0] ring_cnt;
  logic        ring_ovf;

  // Clamped exponents, so a tied-off settle_log2 gives the default 256 cycles
  logic [3:0] gate_n_in;
  logic [3:0] settle_n_in;
  logic       ack_rise;

  assign gate_n_in   = (gate_log2 < 4'd4)    ? 4'd4 :
                       (gate_log2 > 4'd12)   ? 4'd12 : gate_log2;
  assign settle_n_in = (settle_log2 < 4'd8)  ? 4'd8 : settle_log2;
  assign ack_rise    = ack & ~ack_d;
  assign trial_keep  = !trial_ovf && trial_count <= CAL_TARGET;

  // Timer load for 2^n cycles
  function automatic logic [14:0] span(input logic [3:0] n);
    logic [15:0] one_hot;
    one_hot = 16'd1 << n;
    span    = 15'(one_hot - 16'd1);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      timer     <= '0;
      gate_n    <= 4'd4;
      gate      <= 1'b0;
      armed     <= 1'b1;
      ack_s1    <= 1'b0;
      ack       <= 1'b0;
      ack_d     <= 1'b0;
      ack_rose  <= 1'b0;
      stress    <= 1'b0;
      ring_en   <= 1'b0;
      trim      <= TRIM_RESET;
      count     <= '0;
      done      <= 1'b0;
      overflow  <= 1'b0;
      cal_count <= '0;
      frozen    <= 1'b0;
      searching    <= 1'b0;
      trial_bit    <= '0;
      trial_count  <= '0;
      trial_ovf    <= 1'b0;
      keep_count   <= '0;
      reject_count <= '0;
    end else begin
      ack_s1 <= gate_sync;
      ack    <= ack_s1;
      ack_d  <= ack;

      if (!start) begin
        armed <= 1'b1;
      end

      case (state)
        S_IDLE: begin
          stress  <= stress_en;
          ring_en <= 1'b0;
          if (trim_load) begin
            trim      <= trim_in;
            cal_count <= cal_in;
            frozen    <= 1'b1;
          end
          if (calibrate && !frozen && !trim_load) begin
            state     <= S_SETTLE;
            stress    <= 1'b0;
            done      <= 1'b0;
            ack_rose  <= 1'b0;
            searching <= 1'b1;
            trial_bit <= 6'b100000;
            trim      <= 6'b100000;
            gate_n    <= CAL_GATE;
            timer     <= span(settle_n_in);
          end else if (start && armed) begin
            state    <= S_SETTLE;
            stress   <= 1'b0;
            done     <= 1'b0;
            armed    <= 1'b0;
            ack_rose <= 1'b0;
            gate_n   <= gate_n_in;
            timer    <= span(settle_n_in);
          end
        end

        S_SETTLE: begin
          if (timer == RING_EN_LEAD) begin
            ring_en <= 1'b1;
          end
          if (timer == '0) begin
            state <= S_GATE;
            gate  <= 1'b1;
            timer <= span(gate_n);
          end else begin
            timer <= timer - 15'd1;
          end
        end

        S_GATE: begin
          if (ack_rise) begin
            ack_rose <= 1'b1;
          end
          if (timer == '0) begin
            gate <= 1'b0;
            if (ack_rose || ack_rise) begin
              state <= S_CLOSE;
              timer <= ACK_WAIT;
            end else if (searching) begin
              // A stopped ring never acknowledged the gate, so the read returns 0 rather than an old count.
              state       <= S_TRIAL;
              trial_count <= '0;
              trial_ovf   <= 1'b0;
            end else begin
              state    <= S_IDLE;
              count    <= '0;
              overflow <= 1'b0;
              done     <= 1'b1;
            end
          end else begin
            timer <= timer - 15'd1;
          end
        end

        S_CLOSE: begin
          if (!ack || timer == '0) begin
            // ack stuck high means the ring stopped inside the gate
            if (searching) begin
              state       <= S_TRIAL;
              trial_count <= ack ? 16'd0 : ring_cnt;
              trial_ovf   <= ack ? 1'b0 : ring_ovf;
            end else begin
              state    <= S_IDLE;
              count    <= ack ? 16'd0 : ring_cnt;
              overflow <= ack ? 1'b0 : ring_ovf;
              done     <= 1'b1;
            end
          end else begin
            timer <= timer - 15'd1;
          end
        end

        // A trial keeps its bit when the count stays at or below the target.
        S_TRIAL: begin
          ring_en <= 1'b0;
          if (trial_keep) begin
            keep_count <= trial_count;
          end else begin
            reject_count <= trial_count;
          end
          if (trial_bit == 6'b000001) begin
            state <= S_FREEZE;
            if (!trial_keep) begin
              trim <= trim & ~trial_bit;
            end
          end else begin
            state     <= S_SETTLE;
            ack_rose  <= 1'b0;
            trial_bit <= trial_bit >> 1;
            trim      <= (trial_keep ? trim : trim & ~trial_bit) | (trial_bit >> 1);
            timer     <= span(settle_n_in);
          end
        end

        // Code c and c + 1 were both trials, so the nearer count to the target picks the code without a read.
        // Code 0 was never read and freezes with a zero cal_count, which the conversion refuses.
        S_FREEZE: begin
          state     <= S_IDLE;
          searching <= 1'b0;
          frozen    <= 1'b1;
          done      <= 1'b1;
          overflow  <= 1'b0;
          if (trim == 6'd0) begin
            cal_count <= '0;
            count     <= '0;
          end else if (trim != 6'd63 && reject_count - CAL_TARGET < CAL_TARGET - keep_count) begin
            trim      <= trim + 6'd1;
            cal_count <= reject_count;
            count     <= reject_count;
          end else begin
            cal_count <= keep_count;
            count     <= keep_count;
          end
        end

        default: begin
          state <= S_IDLE;
        end
      endcase
    end
  end

  // RING DOMAIN
  // The count starts at 1 on the first edge that sees the gate, so it equals the edges inside the gate.
  always_ff @(posedge ring_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_s1     <= 1'b0;
      gate_sync   <= 1'b0;
      gate_sync_d <= 1'b0;
      ring_cnt    <= '0;
      ring_ovf    <= 1'b0;
    end else begin
      gate_s1     <= gate;
      gate_sync   <= gate_s1;
      gate_sync_d <= gate_sync;
      if (gate_sync && !gate_sync_d) begin
        ring_cnt <= 16'd1;
        ring_ovf <= 1'b0;
      end else if (gate_sync) begin
        if (ring_cnt == 16'hFFFF) begin
          ring_ovf <= 1'b1;
        end else begin
          ring_cnt <= ring_cnt + 16'd1;
        end
      end
    end
  end

endmodule
