// Calibration SAR

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       comp,
    output logic [5:0] code,
    output logic       half,
    output logic       pre,
    output logic       integ,
    output logic       strobe,
    output logic       az,
    output logic       bias_on,
    output logic       done,
    output logic       cal_err
);

  // Bias-up outlasts the lines' start-up at every corner, and each bit's offset
  // storage and precharge (14 cycles, 350 ns) outlast a DAC step on vbn's tail gates.
  localparam logic [5:0] BiasLast   = 6'd47;
  localparam logic [5:0] AzLast     = 6'd9;
  localparam logic [5:0] SettleLast = 6'd13;
  localparam logic [5:0] IntegLast  = 6'd14;
  localparam logic [5:0] StrobeLast = 6'd15;
  localparam logic [5:0] BitLast    = 6'd16;

  logic       arst_n;
  logic [1:0] sync;
  logic       rst_n;
  logic       searching;
  logic [5:0] count;
  logic [5:0] trial;
  logic [5:0] result;
  logic       hold;

  // Hold in reset unless enabled and biased
  assign arst_n = en & bias_ok;

  // Synchronise reset release
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign rst_n   = sync[1];
  assign bias_on = sync[1];

  // Precharge rises with bias_on, one edge before the sequencer leaves reset.
  // On reset hold clears through rst_n only after bias_on has fallen, so pre stays low.
  assign pre = bias_on & ~hold;

  // Decide the trial bit
  assign result = comp ? (code & ~trial) : code;

  // Sequence bias-up and bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      searching <= 1'b0;
      count     <= 6'd0;
      trial     <= 6'b100000;
      code      <= 6'd32;
      hold      <= 1'b0;
      integ     <= 1'b0;
      strobe    <= 1'b0;
      az        <= 1'b0;
      done      <= 1'b0;
      half      <= 1'b0;
      cal_err   <= 1'b0;
    end else if (!searching) begin
      // The replica idles in unity feedback, through bias-up and after done
      az <= 1'b1;
      if (!done) begin
        if (count == BiasLast) begin
          searching <= 1'b1;
          count     <= 6'd0;
        end else begin
          count <= count + 6'd1;
        end
      end
    end else begin
      count <= count + 6'd1;

      case (count)
        // The replica's offset is stored while the DAC settles; it is then precharged
        AzLast: az <= 1'b0;
        SettleLast: begin
          hold  <= 1'b1;
          integ <= 1'b1;
        end
        IntegLast: strobe <= 1'b1;
        StrobeLast: begin
          integ  <= 1'b0;
          strobe <= 1'b0;
        end
        BitLast: begin
          count <= 6'd0;
          trial <= trial >> 1;
          az    <= 1'b1;
          if (trial[0]) begin
            code      <= result;
            searching <= 1'b0;
            done      <= 1'b1;
            half      <= 1'b1;
            cal_err   <= (result == 6'd0) || (result == 6'd63);
          end else begin
            code <= result | (trial >> 1);
            hold <= 1'b0;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
