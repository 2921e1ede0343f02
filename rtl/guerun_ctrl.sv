`timescale 1ns/1ps
// -----------------------------------------------------------------------------
// guerun_ctrl.sv   conversion sequencer, count, trim dithers, range decode
// -----------------------------------------------------------------------------
module guerun_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decd,
    input  logic [3:0] range,
    input  logic [8:0] trim_os,
    input  logic [6:0] trim_cr,
    input  logic       atb_en,
    output logic       run,
    output logic       rst,
    output logic       ref_on,
    output logic       trim_sel,
    output logic       os_neg,
    output logic       gain_sel,
    output logic       cr_neg,
    output logic [5:0] sel,
    output logic       atb,
    output logic [7:0] code,
    output logic       done,
    output logic       busy
);

  // ---------------------------------------------------------------------------
  // Static pins
  // ---------------------------------------------------------------------------
  logic [7:0] os_count;
  logic [5:0] cr_count;

  assign os_neg   = trim_os[8];
  assign os_count = trim_os[7:0];
  assign cr_neg   = trim_cr[6];
  assign cr_count = trim_cr[5:0];
  assign atb      = atb_en;
  assign busy     = run;

  // groups G0..G5 hold 1, 1, 2, 4, 8, 16 units
  always_comb begin
    case (range)
      4'd1:    sel = 6'b000101;
      4'd2:    sel = 6'b000111;
      4'd3:    sel = 6'b001011;
      4'd4:    sel = 6'b001111;
      4'd5:    sel = 6'b010111;
      4'd6:    sel = 6'b011111;
      4'd7:    sel = 6'b101111;
      4'd8:    sel = 6'b111111;
      default: sel = 6'b000011;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Phase 2 plate controls
  // ---------------------------------------------------------------------------
  // The comparator is strobed at the clk rise and settles within 50 ns, so the
  // decision is taken at the fall, half a cycle later, into the plate controls
  // launched there. They then change a whole non-overlap gap before p2d rises
  // and long after the p2d of the cycle before has fallen, so the phase
  // generator uses them without a latch. ref_on is also the cycle's count.
  logic ref_en;
  logic os_en;
  logic cr_en;
  logic trim_on;
  logic gain_on;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_on   <= 1'b0;
      trim_on  <= 1'b0;
      gain_on  <= 1'b0;
    end else begin
      ref_on   <= ref_en & decd;
      trim_on  <= os_en;
      gain_on  <= cr_en & ref_en & decd;
    end

  // C_T and C_G move against their sign pins
  assign trim_sel = ~(trim_on ^ os_neg);
  assign gain_sel = gain_on ^ cr_neg;

  // ---------------------------------------------------------------------------
  // Cycle sequence
  // ---------------------------------------------------------------------------
  logic [7:0] cycle;
  logic [7:0] count;
  logic [7:0] os_acc;
  logic [5:0] cr_acc;
  logic       counted;
  logic       last;
  logic       begin_conversion;
  logic [5:0] cr_next;
  logic [8:0] os_sum;
  logic [6:0] cr_sum;

  assign counted          = ref_on;
  assign last             = run & (cycle == 8'd255);
  assign begin_conversion = start & (~run | last);

  // the reference accumulator advances only on cycles that moved C_R
  always_comb begin
    cr_next = counted ? cr_acc + cr_count : cr_acc;
    if (begin_conversion) cr_next = 6'd0;
    cr_sum = {1'b0, cr_next} + {1'b0, cr_count};
    os_sum = (begin_conversion ? 9'd0 : {1'b0, os_acc}) + {1'b0, os_count};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run    <= 1'b0;
      rst    <= 1'b1;
      ref_en <= 1'b0;
      os_en  <= 1'b0;
      cr_en  <= 1'b0;
      cycle  <= 8'd0;
      count  <= 8'd0;
      os_acc <= 8'd0;
      cr_acc <= 6'd0;
      code   <= 8'd0;
      done   <= 1'b0;
    end else begin
      done <= last;
      if (last) code <= count + {7'd0, counted};

      if (begin_conversion) begin
        run    <= 1'b1;
        rst    <= 1'b1;
        ref_en <= 1'b0;
        cycle  <= 8'd0;
        count  <= 8'd0;
      end else if (run && !last) begin
        rst    <= 1'b0;
        ref_en <= 1'b1;
        cycle  <= cycle + 8'd1;
        count  <= count + {7'd0, counted};
      end else begin
        run    <= 1'b0;
        ref_en <= 1'b0;
        if (last) rst <= 1'b0;
      end

      if (begin_conversion || (run && !last)) begin
        os_en  <= os_sum[8];
        os_acc <= os_sum[7:0];
        cr_en  <= cr_sum[6];
        cr_acc <= cr_next;
      end else begin
        os_en  <= 1'b0;
        cr_en  <= 1'b0;
      end
    end
  end

endmodule
