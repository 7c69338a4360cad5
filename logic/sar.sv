// Start-up trim of the swing detector's leg code. After reset the pattern is
// selected on every lane and two four-bit successive-approximation searches run
// from code 8, the first with lane 0 driving ones and the second with zeros and
// the reference swapped, so that the comparator's decision is read inverted.
// The logic acts on the falling edge of its clock. A code set at a falling edge
// passes the detector's code latches, which are transparent while the clock is
// low, and is driven in the next three cycles. Each bit takes three cycles, and
// the decision is read at the third falling edge: one cycle after the trial
// code's second sample and half a cycle after that sample's window closed at
// the rising edge, so a comparator slow to decide at ss_cold has still reported
// it, and the third sample, taken at the same edge, cannot have. When the second
// sample did not resolve in its window, the SR latch still holds the first's;
// unless neither resolved, the decision read is the trial code's. The final code
// is the mean of the two results, rounded up.
// While rst_n is low the code is 0, so that every leg is switched in and none
// of the detector's leg nodes floats at power-up. The first edge after reset
// only arms the logic and the second sets the first trial code, so that the
// first trial is driven from the second rising edge after the release.

module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       sel,
  output logic       pat,
  output logic       swap,
  output logic       done
);

  logic [3:0] trial;
  logic [1:0] count;      // edges since the trial code was set; 3 until the first one is
  logic [3:0] ones_code;
  logic       armed;      // the first edge after reset has passed

  logic       decision_due;
  logic       keep;
  logic [3:0] decided;
  logic [4:0] sum;

  // The swing falls as the code rises, so a swing above target keeps the
  // trial bit. With swap high the comparator's sense is reversed.
  assign decision_due = count == 2'd2;
  assign keep         = cmp ^ swap;
  assign decided      = keep ? code : code & ~trial;
  assign sum          = {1'b0, ones_code} + {1'b0, decided} + 5'd1;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 4'd0;
      trial     <= 4'b1000;
      count     <= 2'd3;
      ones_code <= 4'd0;
      armed     <= 1'b0;
      sel       <= 1'b1;
      pat       <= 1'b1;
      swap      <= 1'b0;
      done      <= 1'b0;
    end else if (!done) begin
      // first trial code of the ones search, at the second edge after reset
      if (count == 2'd3) begin
        if (armed) begin
          code  <= trial;
          count <= 2'd0;
        end
        armed <= 1'b1;

      end else if (!decision_due) begin
        count <= count + 2'd1;

      end else begin
        count <= 2'd0;
        if (trial != 4'b0001) begin
          trial <= trial >> 1;
          code  <= decided | (trial >> 1);

        // ones search finished
        end else if (!swap) begin
          ones_code <= decided;
          trial     <= 4'b1000;
          code      <= 4'd8;
          pat       <= 1'b0;
          swap      <= 1'b1;

        // zeros search finished
        end else begin
          code <= sum[4:1];
          sel  <= 1'b0;
          pat  <= 1'b1;
          swap <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
