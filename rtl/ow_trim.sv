// Threshold trim
`timescale 1ns/1ps

module ow_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fire,
  output logic [4:0] code,
  output logic       trim,
  output logic       done
);

  localparam logic [4:0] RESET_CODE   = 5'd20;
  localparam logic [4:0] OFFSET_CODES = 5'd8;
  localparam int         SETTLE_LAST  = 255;
  localparam int         TRIAL_WAIT   = 8;
  localparam int         TRIAL_LAST   = 23;
  localparam int         HOLD_LAST    = 15;

  typedef enum logic [1:0] {SETTLE, TRIAL, HOLD, FINISHED} state_t;

  state_t     state;
  logic [7:0] timer;
  logic [2:0] bit_index;
  logic [4:0] fires;
  logic [4:0] window_fires;
  logic [4:0] kept;
  logic [5:0] offset_sum;

  // Count the sample taken on this edge too
  assign window_fires = fires + {4'd0, fire};
  assign kept         = (window_fires > 5'd8) ? code : (code & ~(5'd1 << bit_index));
  assign offset_sum   = {1'b0, kept} + {1'b0, OFFSET_CODES};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SETTLE;
      timer     <= '0;
      bit_index <= 3'd4;
      fires     <= '0;
      code      <= RESET_CODE;
      trim      <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)

        // Wait for the injection pedestal to build up
        SETTLE: begin
          trim  <= 1'b1;
          timer <= timer + 8'd1;
          if (timer == SETTLE_LAST[7:0]) begin
            state     <= TRIAL;
            timer     <= '0;
            bit_index <= 3'd4;
            fires     <= '0;
            code      <= 5'b10000;
          end
        end

        // Settle vth, then count fires over the window
        TRIAL: begin
          timer <= timer + 8'd1;
          if (timer >= TRIAL_WAIT[7:0])
            fires <= window_fires;
          if (timer == TRIAL_LAST[7:0]) begin
            timer <= '0;
            fires <= '0;
            if (bit_index == 3'd0) begin
              state  <= HOLD;
              trim   <= 1'b0;
              code   <= offset_sum[5] ? 5'd31 : offset_sum[4:0];
            end else begin
              bit_index <= bit_index - 3'd1;
              code      <= kept | (5'd1 << (bit_index - 3'd1));
            end
          end
        end

        // Let vth and the latch settle before done
        HOLD: begin
          timer <= timer + 8'd1;
          if (timer == HOLD_LAST[7:0]) begin
            state <= FINISHED;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
