// Offset calibration sequencer for Litaf, a successive-approximation search of the trim
// code against the comparator. Once cal is high it waits 256 cycles for the filter to start,
// then starts from code 63 with the half step added and tries clearing each trim bit from
// the MSB down, keeping a bit cleared when at least 5 of 9 comparator decisions, taken after
// 3 settling cycles, are high. The final code is then held with half off and done high.
// If cal falls before the end, the last complete result is put back with done low, and the
// next rise of cal starts again from the wait.

module litaf_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       half,
    output logic       done
);

  localparam int WaitCycles = 256;
  localparam int SettleCycles = 3;
  localparam int Votes = 9;
  localparam int BitCycles = SettleCycles + Votes;
  localparam logic [5:0] MidCode = 6'd31;

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    SEARCH,
    FINISHED
  } state_t;

  state_t state;
  logic [7:0] wait_count;
  logic [3:0] bit_cycle;
  logic [3:0] high_votes;
  logic [5:0] probe;
  logic [5:0] result;

  // the decision of the bit under trial, taken with this cycle's vote
  logic [3:0] votes_now;
  logic keep_cleared;
  logic [5:0] decided;

  assign votes_now = high_votes + {3'b000, cmp};
  assign keep_cleared = votes_now >= 4'((Votes + 1) / 2);
  assign decided = keep_cleared ? trim : (trim | probe);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      wait_count <= '0;
      bit_cycle <= '0;
      high_votes <= '0;
      probe <= '0;
      result <= MidCode;
      trim <= MidCode;
      half <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (cal) begin
            state <= WAIT;
            wait_count <= 8'd1;
            done <= 1'b0;
          end
        end

        WAIT: begin
          if (!cal) begin
            state <= IDLE;
          end else if (wait_count == 8'(WaitCycles - 1)) begin
            state <= SEARCH;
            probe <= 6'b100000;
            bit_cycle <= '0;
            high_votes <= '0;
            trim <= 6'b011111;
            half <= 1'b1;
          end else begin
            wait_count <= wait_count + 8'd1;
          end
        end

        SEARCH: begin
          if (!cal) begin
            state <= IDLE;
            trim <= result;
            half <= 1'b0;
          end else if (bit_cycle < 4'(SettleCycles)) begin
            bit_cycle <= bit_cycle + 4'd1;
          end else if (bit_cycle < 4'(BitCycles - 1)) begin
            bit_cycle <= bit_cycle + 4'd1;
            high_votes <= votes_now;
          end else if (probe[0]) begin
            state <= FINISHED;
            result <= decided;
            trim <= decided;
            half <= 1'b0;
            done <= 1'b1;
          end else begin
            probe <= probe >> 1;
            bit_cycle <= '0;
            high_votes <= '0;
            trim <= decided & ~(probe >> 1);
          end
        end

        FINISHED: begin
          if (!cal) begin
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
