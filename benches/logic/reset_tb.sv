// Calibration logic reset test

`timescale 1ns / 1ps

module reset_tb;

  // Start states of clk, en, bias_ok and comp: every mix of 0, 1 and x
  localparam int Cases = 81;
  localparam int Outputs = 14;
  localparam int RunCycles = 165;
  localparam int MaxReported = 20;

  logic [Cases-1:0] clk, en, bias_ok, comp, comp_start;
  logic [5:0] code [Cases];
  logic [Cases-1:0] half, pre, integ, strobe, az, bias_on, done, cal_err;

  logic [Outputs-1:0] unknown [Cases];
  logic deciding;
  int samples;

  genvar g;
  generate
    for (g = 0; g < Cases; g++) begin : cases
      // Decide so that the search ends on 40
      assign comp[g] = deciding ? code[g] > 6'd40 : comp_start[g];

      cal_sar sar (
          .clk    (clk[g]),
          .en     (en[g]),
          .bias_ok(bias_ok[g]),
          .comp   (comp[g]),
          .code   (code[g]),
          .half   (half[g]),
          .pre    (pre[g]),
          .integ  (integ[g]),
          .strobe (strobe[g]),
          .az     (az[g]),
          .bias_on(bias_on[g]),
          .done   (done[g]),
          .cal_err(cal_err[g])
      );
    end
  endgenerate

  function automatic logic level(int digit);
    return digit == 0 ? 1'b0 : digit == 1 ? 1'b1 : 1'bx;
  endfunction

  function automatic int digit(int index, int place);
    int value = index;
    for (int i = 0; i < place; i++) value = value / 3;
    return value % 3;
  endfunction

  // Flag every output bit that is x or z
  task automatic sample();
    logic [Outputs-1:0] bits;
    for (int k = 0; k < Cases; k++) begin
      bits = {az[k], cal_err[k], done[k], bias_on[k], strobe[k], integ[k], pre[k], half[k], code[k]};
      for (int b = 0; b < Outputs; b++)
        if (bits[b] === 1'bx || bits[b] === 1'bz) unknown[k][b] = 1'b1;
    end
    samples++;
  endtask

  initial begin
    int total;
    int reported;

    deciding = 1'b0;
    samples = 0;
    for (int k = 0; k < Cases; k++) unknown[k] = '0;

    // Start every input in its case state
    for (int k = 0; k < Cases; k++) begin
      clk[k]     = level(digit(k, 0));
      en[k]      = level(digit(k, 1));
      bias_ok[k] = level(digit(k, 2));
      comp_start[k] = level(digit(k, 3));
    end
    $display("reset test: %0d start states", Cases);

    // Start the clock late, so a stopped or unknown clock is part of the start
    #100;
    for (int i = 0; i < 3; i++) begin
      clk = '1;
      #12.5 clk = '0;
      #12.5;
    end

    // Apply reset with en alone, bias_ok and comp left in their start state
    #5 en = '0;
    $display("reset test: reset applied at %0t", $time);
    #1 sample();
    for (int i = 0; i < 4; i++) begin
      #6.5 clk = '1;
      #6 sample();
      #6.5 clk = '0;
      #6 sample();
    end

    // Release with bias_ok first, then en, both in the low half of the clock
    bias_ok = '1;
    deciding = 1'b1;
    #6.5 clk = '1;
    #12.5 clk = '0;
    #6 en = '1;
    $display("reset test: reset released at %0t", $time);
    for (int i = 0; i < RunCycles; i++) begin
      #6.5 clk = '1;
      #6 sample();
      #6.5 clk = '0;
      #6 sample();
    end

    // Count unknown outputs
    total = 0;
    reported = 0;
    for (int k = 0; k < Cases; k++) begin
      for (int b = 0; b < Outputs; b++) total += unknown[k][b];
      if (unknown[k] != '0 && reported < MaxReported) begin
        $display("reset test: case clk %b en %b bias_ok %b comp %b, unknown output bits %b", level(digit(k, 0)),
                 level(digit(k, 1)), level(digit(k, 2)), level(digit(k, 3)), unknown[k]);
        reported++;
      end
    end
    $display("reset test finished: %0d cases, %0d samples, %0d unknown outputs", Cases, samples, total);

    // Stop with an error if a calibration did not finish, so the count cannot pass unread
    for (int k = 0; k < Cases; k++)
      if (done[k] !== 1'b1 || code[k] !== 6'd40) $fatal(1, "reset test: case %0d ended on code %b, done %b", k, code[k], done[k]);
    $finish;
  end

endmodule
