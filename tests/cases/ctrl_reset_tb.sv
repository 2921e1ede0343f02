`timescale 1ns/1ps
// -----------------------------------------------------------------------------
// ctrl_reset_tb.sv   guerun_ctrl reset, sequence and dither trace
// -----------------------------------------------------------------------------
module ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       decd = 1'b0;
  logic [3:0] range = 4'd0;
  logic [8:0] trim_os = 9'h125;
  logic [6:0] trim_cr = 7'h55;
  logic       atb_en = 1'b1;

  logic       run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, atb, done, busy;
  logic [5:0] sel;
  logic [7:0] code;

  guerun_ctrl dut (.*);

  always #500 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  int  unknown = 0;
  bit  armed = 1'b0;

  logic [29:0] outputs;

  assign outputs = {run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, sel, atb, code, done, busy};

  // A reduction over any x or z bit gives x.
  always @(clk)
    if (armed && (^outputs) === 1'bx)
      unknown++;

  // ---------------------------------------------------------------------------
  // Decision source
  // ---------------------------------------------------------------------------
  // decd changes 20 ns after each rise from a 16-bit LFSR.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge clk) begin
    #20;
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    decd <= lfsr[0];
  end

  // ---------------------------------------------------------------------------
  // Trace
  // ---------------------------------------------------------------------------
  always @(negedge clk)
    if (armed && run)
      $display("cycle %0d %0d %0d %0d %0d %0d", rst, dut.ref_en, dut.os_en, dut.cr_en, decd, busy);

  // plate controls launched on this fall, against the cycle's enables and decision
  logic [2:0] plate;

  always @(negedge clk)
    if (armed && run) begin
      plate = {dut.ref_en & decd, ~(dut.os_en ^ os_neg), (dut.cr_en & dut.ref_en & decd) ^ cr_neg};
      #1 $display("plate %0d %0d", plate, {ref_on, trim_sel, gain_sel});
    end

  always @(posedge clk)
    if (armed) begin
      #1;
      if (done) $display("done %0d", code);
    end

  initial begin
    #100  rst_n = 1'b0;
    #1    armed = 1'b1;
    #100  rst_n = 1'b1;

    @(negedge clk);
    $display("idle %0d %0d %0d %0d %0d %0d %0d", run, rst, dut.ref_en, dut.os_en, dut.cr_en, done, busy);
    $display("static %0d %0d %0d", os_neg, cr_neg, atb);
    for (int code_in = 0; code_in < 16; code_in++) begin
      range = code_in[3:0];
      #1 $display("sel %0d %0d", code_in, sel);
    end
    range = 4'd8;

    // two conversions back to back
    @(negedge clk) start = 1'b1;
    repeat (300) @(posedge clk);
    #100 start = 1'b0;
    repeat (300) @(posedge clk);
    @(negedge clk);
    $display("after %0d %0d %0d", run, rst, busy);

    // reset in the middle of a conversion
    start = 1'b1;
    repeat (40) @(posedge clk);
    start = 1'b0;
    #200 rst_n = 1'b0;
    #1   $display("reset %0d %0d %0d %0d %0d %0d %0d %0d", run, rst, dut.ref_en, dut.os_en, dut.cr_en, done, busy, code);
    #100 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    $display("unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
