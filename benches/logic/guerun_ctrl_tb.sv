`timescale 1ns/1ps
// -----------------------------------------------------------------------------
// guerun_ctrl_tb.sv   self-checking guerun_ctrl bench around a loop model
// -----------------------------------------------------------------------------
module guerun_ctrl_tb;

  localparam int  CYCLES      = 256;
  localparam int  OS_MODULUS  = 256;
  localparam int  CR_MODULUS  = 64;
  localparam real V_REF       = 2.56;
  localparam real TRIM_STEP   = 1.0 / 16.0;
  localparam int  RANDOM_RUNS = 100;
  localparam int  REPORTED    = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       decd = 1'b0;
  logic [3:0] range = 4'd0;
  logic [8:0] trim_os = 9'd0;
  logic [6:0] trim_cr = 7'd0;
  logic       atb_en = 1'b0;

  logic       run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, atb, done, busy;
  logic [5:0] sel;
  logic [7:0] code;

  guerun_ctrl dut (.*);

  always #500 clk = ~clk;

  int unsigned seed = 32'd7;
  real         v_in = 0.0;
  int          failures = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED)
      $display("mismatch at %0.0f ns: %s", $realtime, what);
  endtask

  // ---------------------------------------------------------------------------
  // Range table
  // ---------------------------------------------------------------------------
  function automatic real range_gain(int range_code);
    case (range_code)
      1:       return 1.5;
      2:       return 2.0;
      3:       return 3.0;
      4:       return 4.0;
      5:       return 6.0;
      6:       return 8.0;
      7:       return 12.0;
      8:       return 16.0;
      default: return 1.0;
    endcase
  endfunction

  // C_R is two units
  function automatic real sel_gain(logic [5:0] groups);
    int units;
    units = groups[0] + groups[1] + 2 * groups[2] + 4 * groups[3] + 8 * groups[4] + 16 * groups[5];
    return units / 2.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Reference conversion
  // ---------------------------------------------------------------------------
  // The sums are taken in the same order as in the Python model, so both give
  // the same code and residue bit for bit.
  task automatic reference(input int range_code, input real v, input int os_pin,
                          input int cr_pin, output int result, output real level);
    real signal, os_step, cr_step;
    int  os_count, cr_count, os_total, cr_total;
    bit  os_enable, removes;

    signal   = range_gain(range_code) * v / V_REF;
    os_step  = os_pin[8] ? -TRIM_STEP : TRIM_STEP;
    cr_step  = cr_pin[6] ? -TRIM_STEP : TRIM_STEP;
    os_count = os_pin & 8'hFF;
    cr_count = cr_pin & 6'h3F;
    os_total = 0;
    cr_total = 0;
    level    = 0.0;
    result   = 0;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      removes  = cycle > 0 && level > 0.0;
      os_total = os_total + os_count;
      os_enable = os_total >= OS_MODULUS;
      os_total = os_total % OS_MODULUS;
      level    = level + (signal + 0.0);
      if (os_enable) level = level + os_step;
      if (removes) begin
        level    = level - (1.0 + (cr_total + cr_count >= CR_MODULUS ? cr_step : 0.0));
        cr_total = (cr_total + cr_count) % CR_MODULUS;
        result++;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Integrator and comparator
  // ---------------------------------------------------------------------------
  // level is the integrator output above VCM in units of V_step. Plate
  // positions are 1 at VREFP and 0 at VREFN, and C_T and C_G rest in phase 1
  // on the reference that their sign pin selects.
  real level = 0.0;
  bit  decision;

  always @(posedge clk) begin
    decision = level > 0.0;
    #20 if (rst) level = 0.0;
    #25 decd = decision;
  end

  always @(negedge clk) begin
    #20;
    if ((^{run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, sel}) === 1'bx)
      fail($sformatf("unknown plate control %b", {run, rst, ref_on, trim_sel, os_neg, gain_sel, cr_neg, sel}));
    if (run) begin
      level = level + sel_gain(sel) * v_in / V_REF;
      level = level + TRIM_STEP * (real'(!os_neg) - real'(trim_sel));
      level = level - (real'(ref_on) + TRIM_STEP * (real'(gain_sel) - real'(cr_neg)));
    end
  end

  // ---------------------------------------------------------------------------
  // Expected sequence
  // ---------------------------------------------------------------------------
  // start is taken while idle or in the last cycle, and the code appears with
  // the done pulse one cycle after the last cycle.
  int         remaining = 0;
  bit         done_expected = 1'b0;
  logic [7:0] code_expected = 8'd0;
  logic [7:0] code_held = 8'd0;
  int         code_next;
  real        level_next;
  int         range_next, os_next, cr_next;
  real        v_next;
  int         planned = 0;
  int         checked = 0;

  // a code appears only with done and after a reset
  task automatic check_outputs(bit new_code);
    if (busy !== (remaining != 0))
      fail($sformatf("busy %b, expected %0d", busy, remaining != 0));
    if (done !== done_expected)
      fail($sformatf("done %b, expected %b", done, done_expected));
    if (new_code && code !== code_expected)
      fail($sformatf("code %0d, expected %0d", code, code_expected));
    if (!new_code && code !== code_held)
      fail($sformatf("code %0d changed from %0d without done", code, code_held));
    if (atb !== atb_en)
      fail($sformatf("atb %b, atb_en %b", atb, atb_en));
    code_held = code;
  endtask

  always @(posedge clk) begin
    if (rst_n) begin
      done_expected = remaining == 1;
      if (done_expected) begin
        code_expected = code_next[7:0];
        checked++;
        if (level != level_next)
          fail($sformatf("residue %.6f, expected %.6f", level, level_next));
        $display("conversion %0d %.17e %0d %0d %0d %.17e",
                 range_next, v_next, os_next, cr_next, code_next, level_next);
      end

      if (start && remaining <= 1) begin
        range_next = range;
        v_next     = v_in;
        os_next    = trim_os;
        cr_next    = trim_cr;
        reference(range_next, v_next, os_next, cr_next, code_next, level_next);
        remaining  = CYCLES;
      end else if (remaining > 0) begin
        remaining--;
      end
    end
    #1 check_outputs(done_expected);
  end

  always @(negedge rst_n) begin
    remaining     = 0;
    done_expected = 1'b0;
    code_expected = 8'd0;
    #1 check_outputs(1'b1);
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  function automatic real span(int range_code);
    return V_REF / range_gain(range_code);
  endfunction

  function automatic real random_input(int range_code);
    return span(range_code) * (real'($urandom(seed)) / 4294967295.0);
  endfunction

  task automatic set_pins(int range_code, int os_pin, int cr_pin);
    range   = range_code[3:0];
    trim_os = os_pin[8:0];
    trim_cr = cr_pin[6:0];
    atb_en  = $urandom(seed) % 2;
  endtask

  task automatic convert;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (CYCLES) @(negedge clk);
    planned++;
    repeat ($urandom(seed) % 3) @(negedge clk);
  endtask

  // start held high for count conversions, with a new input in each last
  // cycle after its phase 2 and, where abort_at is not 0, a reset in that
  // cycle of the second conversion
  task automatic train(int range_code, int count, int abort_at);
    v_in = random_input(range_code);
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    for (int index = 0; index < count; index++) begin
      if (index == 1 && abort_at > 0) begin
        repeat (abort_at) @(posedge clk);
        #300 rst_n = 1'b0;
        #400 rst_n = 1'b1;
        @(posedge clk);
      end
      repeat (CYCLES - 1) @(posedge clk);
      #800;
      if (index == count - 1) start = 1'b0;
      else v_in = random_input(range_code);
      @(posedge clk);
      planned++;
    end
    repeat (2) @(negedge clk);
  endtask

  // reset asserted at offset ns after the rise that begins cycle at_cycle
  task automatic abort(int at_cycle, int offset, int width);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (at_cycle) @(posedge clk);
    #(offset) rst_n = 1'b0;
    #(width)  rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  int trim_os_ends[4] = '{9'h000, 9'h0FF, 9'h1FF, 9'h100};
  int trim_cr_ends[4] = '{7'h00, 7'h3F, 7'h7F, 7'h40};

  initial begin
    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;

    // random inputs and trims on every range
    for (int range_code = 0; range_code < 9; range_code++)
      for (int run_index = 0; run_index < RANDOM_RUNS; run_index++) begin
        set_pins(range_code, $urandom(seed) % 512, $urandom(seed) % 128);
        v_in = random_input(range_code);
        convert();
      end

    // both ends of every range
    for (int range_code = 0; range_code < 9; range_code++) begin
      set_pins(range_code, 0, 0);
      v_in = 0.0;
      convert();
      v_in = span(range_code);
      convert();
    end

    // codes 9 to 15 select range 0
    for (int range_code = 9; range_code < 16; range_code++)
      for (int run_index = 0; run_index < 4; run_index++) begin
        set_pins(range_code, $urandom(seed) % 512, $urandom(seed) % 128);
        v_in = random_input(0);
        convert();
      end

    // trims at both ends, near zero, mid-scale and full scale
    foreach (trim_os_ends[os_index])
      foreach (trim_cr_ends[cr_index])
        for (int point = 0; point < 3; point++) begin
          set_pins(point == 1 ? 0 : 8, trim_os_ends[os_index], trim_cr_ends[cr_index]);
          v_in = span(range) * (point == 0 ? 2.5 : point == 1 ? 127.5 : 252.5) / 255.0;
          convert();
        end

    // back-to-back conversions
    set_pins(3, $urandom(seed) % 512, $urandom(seed) % 128);
    train(3, 8, 0);
    set_pins(8, 9'h0FF, 7'h3F);
    train(8, 6, 0);

    // reset in the middle of a conversion, then a whole one
    set_pins(5, $urandom(seed) % 512, $urandom(seed) % 128);
    v_in = random_input(5);
    abort(40, 300, 400);
    convert();
    abort(200, 700, 150);
    convert();
    abort(CYCLES - 1, 700, 600);
    convert();
    set_pins(1, $urandom(seed) % 512, $urandom(seed) % 128);
    train(1, 4, 100);

    repeat (2) @(negedge clk);
    if (checked != planned || checked == 0)
      fail($sformatf("%0d conversions checked of %0d", checked, planned));
    $display("checked %0d conversions", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
