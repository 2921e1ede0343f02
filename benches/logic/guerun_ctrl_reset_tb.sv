`timescale 1ns/1ps
// -----------------------------------------------------------------------------
// guerun_ctrl_reset_tb.sv   unknown outputs of guerun_ctrl after reset
// -----------------------------------------------------------------------------
module guerun_ctrl_reset_tb;

  localparam int OUTPUTS = 30;
  localparam int CYCLES  = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       decd = 1'bx;
  logic [3:0] range = 4'd5;
  logic [8:0] trim_os = 9'h1A7;
  logic [6:0] trim_cr = 7'h5B;
  logic       atb_en = 1'b1;

  logic       run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, atb, done, busy;
  logic [5:0] sel;
  logic [7:0] code;

  guerun_ctrl dut (.*);

  // The clock starts only after the first reset, so no flop can leave the
  // unknown state through an idle clock edge before it.
  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    #500 clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Output monitor
  // ---------------------------------------------------------------------------
  // Every change of any output bit is checked from 1 ns after the first reset
  // on, and a bit that is ever x or z is counted once.
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  bit                 armed = 1'b0;
  int                 samples = 0;
  int                 dones = 0;

  assign outputs = {run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, sel, atb, code, done, busy};

  always @(outputs or armed)
    if (armed) begin
      samples++;
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknown[bit_index] = 1'b1;
    end

  always @(posedge clk)
    if (armed && done === 1'b1)
      dones++;

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  // decd stays unknown until the first conversion, then follows a 16-bit LFSR
  // 45 ns after each rise.
  logic [15:0] lfsr = 16'hACE1;
  bit          deciding = 1'b0;

  always @(posedge clk) begin
    if (start) deciding = 1'b1;
    #45;
    if (deciding) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      decd = lfsr[0];
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  task automatic pulse_reset(int width);
    rst_n = 1'b0;
    #(width) rst_n = 1'b1;
  endtask

  initial begin
    // reset from the unknown power-up state, released while clk is low
    #100  rst_n = 1'b0;
    #1    armed = 1'b1;
    #199  clock_on = 1'b1;
    #2400 rst_n = 1'b1;
    repeat (5) @(posedge clk);

    // one conversion, then two back to back
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (CYCLES + 2) @(posedge clk);
    @(negedge clk) start = 1'b1;
    repeat (2 * CYCLES - 1) @(posedge clk);
    #300 start = 1'b0;
    repeat (3) @(posedge clk);

    // reset in the middle of a conversion, in each clock phase
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(posedge clk);
    #700 pulse_reset(200);
    repeat (3) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (60) @(posedge clk);
    #200 pulse_reset(1500);

    // reset across the rise that ends a conversion
    repeat (3) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (CYCLES - 1) @(posedge clk);
    #900 pulse_reset(300);

    // reset with start held high, which begins a conversion on release
    repeat (3) @(posedge clk);
    @(negedge clk) start = 1'b1;
    repeat (30) @(posedge clk);
    #400 pulse_reset(400);
    repeat (CYCLES + 5) @(posedge clk);
    start = 1'b0;
    repeat (CYCLES + 5) @(posedge clk);

    if (samples == 0 || dones < 4)
      $display("reset test incomplete: %0d samples, %0d done pulses", samples, dones);
    else begin
      for (int bit_index = OUTPUTS - 1; bit_index >= 0; bit_index--)
        if (unknown[bit_index])
          $display("unknown output bit %0d", bit_index);
      $display("unknown_outputs = %0d", $countones(unknown));
    end
    $finish;
  end

endmodule
