// Calibration sequencer of blurail-monitor. Once the coarse POR has released and the
// uncalibrated comparator has reported a good rail for 8 clocks, it ties both comparator
// inputs to the reference (cal_en) and searches the 5-bit offset trim MSB first. A trial bit
// is kept while the comparator still reads high. The inputs are then restored with the code
// at its top, which reads low for any rail inside the hysteresis band, so cal_done switches
// the hysteresis on in the state that asks for the rising trip; the found code follows
// 2 clocks later. cal_done holds until the next POR.

`timescale 1ns / 1ps

module bm_seq (
    input  logic       clk,
    input  logic       por_ok,
    input  logic       ref_ok,
    input  logic       cmp,
    output logic       cal_en,
    output logic [4:0] dac,
    output logic       cal_done
);

  localparam int unsigned WaitClocks = 8;
  localparam int unsigned SettleClocks = 2;
  localparam int unsigned TrialClocks = 6;
  localparam int unsigned RestoreClocks = 4;
  localparam int unsigned ArmClocks = 2;
  localparam logic [4:0] MidCode = 5'd16;
  localparam logic [4:0] TopCode = 5'd31;

  typedef enum logic [2:0] {
    WAIT,
    SETTLE,
    TRIAL,
    RESTORE,
    ARM,
    DONE
  } state_t;

  state_t state;
  logic [4:0] timer;
  logic [4:0] code;
  logic [2:0] bit_index;
  logic [1:0] release_sync;
  logic [1:0] cmp_sync;
  logic restart_n;
  logic run_n;
  logic cmp_high;

  // A starved reference restarts the search, but only until calibration has finished
  assign restart_n = por_ok & (ref_ok | cal_done);

  // Reset release synchroniser
  always_ff @(posedge clk or negedge restart_n) begin
    if (!restart_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // Comparator synchroniser
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  assign cmp_high = cmp_sync[1];

  // Search
  // A trial lasts 6 clocks. The new code leaves the flops at the trial's first edge, the
  // first synchroniser flop samples cmp 4 clocks later, and the decision is taken 2 clocks
  // after that, so every decision rests on 4 us of comparator settling at 1 MHz.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state <= WAIT;
      timer <= '0;
      bit_index <= 3'd4;
      cal_en <= 1'b0;
      dac <= MidCode;
      code <= MidCode;
    end else begin
      case (state)
        WAIT: begin
          if (!cmp_high) timer <= '0;
          else if (timer == 5'(WaitClocks - 1)) begin
            state <= SETTLE;
            timer <= '0;
            cal_en <= 1'b1;
          end else timer <= timer + 5'd1;
        end

        SETTLE: begin
          if (timer == 5'(SettleClocks - 1)) begin
            state <= TRIAL;
            timer <= '0;
            bit_index <= 3'd4;
            dac <= MidCode;
          end else timer <= timer + 5'd1;
        end

        TRIAL: begin
          if (timer == 5'(TrialClocks - 1)) begin
            timer <= '0;
            dac[bit_index] <= cmp_high;
            if (bit_index == 3'd0) begin
              state <= RESTORE;
              cal_en <= 1'b0;
              code <= {dac[4:1], cmp_high};
              dac <= TopCode;
            end else begin
              dac[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else timer <= timer + 5'd1;
        end

        RESTORE: begin
          if (timer == 5'(RestoreClocks - 1)) begin
            state <= ARM;
            timer <= '0;
          end else timer <= timer + 5'd1;
        end

        // The top code holds cmp low inside the band while the hysteresis comes on
        ARM: begin
          if (timer == 5'(ArmClocks - 1)) begin
            state <= DONE;
            dac <= code;
          end else timer <= timer + 5'd1;
        end

        default: state <= DONE;
      endcase
    end
  end

  // Completion flag, cleared by the POR alone
  always_ff @(posedge clk or negedge por_ok) begin
    if (!por_ok) cal_done <= 1'b0;
    else if (state == RESTORE && timer == 5'(RestoreClocks - 1)) cal_done <= 1'b1;
  end

endmodule
