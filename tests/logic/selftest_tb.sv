`timescale 1ns/1ps

// Self-checking testbench of selftest around a model of the channel
module selftest_tb;

  localparam realtime PERIOD = 4.0;
  localparam realtime COMPARATOR_LAG = 3.0;
  localparam realtime DECISION_TIME = 0.5;
  localparam int BITS = 127;
  localparam int CYCLE_LIMIT = 400;
  localparam int CASES = 6;
  localparam logic [3:0] CODE = 4'd12;

  typedef enum {GOOD, STUCK_LOW, STUCK_HIGH, UNKNOWN, INVERTED, LATE} channel_kind;

  logic clk = 1'b0;
  logic clk_cmp = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic [3:0] code = CODE;
  logic dout = 1'b0;
  wire [3:0] sent_code;
  wire [3:0] rcode;
  wire [7:0] errors;
  wire done;

  channel_kind channel = GOOD;
  logic light = 1'b0;
  logic light_before = 1'b0;
  logic reference [-7:CYCLE_LIMIT];
  string label = "reference";
  int failures = 0;
  int cases = 0;

  selftest dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .code(code),
    .dout(dout),
    .\bit (sent_code),
    .rcode(rcode),
    .errors(errors),
    .done(done)
  );

  // clocks
  always #(PERIOD / 2) clk = !clk;
  always @(clk) clk_cmp <= #COMPARATOR_LAG clk;

  // channel model
  function automatic logic decide(channel_kind kind, logic now, logic previous);
    case (kind)
      GOOD:       return now;
      STUCK_LOW:  return 1'b0;
      STUCK_HIGH: return 1'b1;
      UNKNOWN:    return 1'bx;
      INVERTED:   return !now;
      LATE:       return previous;
    endcase
  endfunction

  always @(posedge clk_cmp) begin
    light_before = light;
    light = sent_code != 4'b0;
    dout <= #DECISION_TIME decide(channel, light, light_before);
  end

  task automatic check(logic good, string what);
    if (good !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("FAIL %s: %s at %0.1f ns", label, what, $realtime);
    end
  endtask

  // reference PRBS-7, x^7 + x^6 + 1 from the all-ones state
  task automatic build_reference();
    int ones = 0;

    for (int k = -7; k < 0; k++) reference[k] = 1'b1;
    for (int k = 0; k <= CYCLE_LIMIT; k++) reference[k] = reference[k - 7] ^ reference[k - 6];

    for (int k = 0; k < BITS; k++) ones += reference[k];
    check(ones == 64, "reference has 64 ones per period");
    for (int k = BITS; k <= CYCLE_LIMIT; k++)
      check(reference[k] === reference[k - BITS], "reference repeats after 127 bits");
  endtask

  // one case from reset
  task automatic run_case(channel_kind kind, string name);
    int expected = 0;
    int launched = 0;
    int done_after = -1;
    int cycles_after_done = 0;
    logic [7:0] errors_at_done;

    for (int k = 0; k < BITS; k++)
      if (decide(kind, reference[k], k > 0 ? reference[k - 1] : 1'b0) !== reference[k])
        expected++;

    @(negedge clk);
    label = name;
    channel = kind;
    light = 1'b0;
    light_before = 1'b0;
    dout = decide(kind, 1'b0, 1'b0);
    rst_n = 1'b0;
    enable = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    repeat (2) begin
      @(negedge clk);
      check(sent_code === 4'b0 && errors === 8'd0 && done === 1'b0, "idle after reset");
    end
    enable = 1'b1;

    for (int cycle = 0; cycle < CYCLE_LIMIT && cycles_after_done < 2; cycle++) begin
      @(negedge clk);
      check(rcode === CODE, "rcode follows code");
      if (done_after < 0) begin
        check(sent_code === (reference[launched] ? CODE : 4'b0), "bit follows the reference");
        launched++;
        if (done === 1'b1) begin
          done_after = launched;
          errors_at_done = errors;
        end
      end else begin
        cycles_after_done++;
        check(sent_code === 4'b0, "bit idle after done");
        check(done === 1'b1, "done held");
        check(errors === errors_at_done, "errors held after done");
      end
    end

    // The last two bits sent are still in the channel and the dout register when done rises.
    check(done_after == BITS + 2, "done after 127 compared bits");
    check(done === 1'b1, "done set");
    check(errors === 8'(expected), "errors as predicted");
    $display("%-10s %3d errors, %3d predicted, done %b after %0d bits sent", name, errors, expected,
             done, done_after);
    cases++;
  endtask

  initial begin
    build_reference();

    run_case(GOOD, "good");
    run_case(STUCK_LOW, "stuck_low");
    run_case(STUCK_HIGH, "stuck_high");
    run_case(UNKNOWN, "unknown");
    run_case(INVERTED, "inverted");
    run_case(LATE, "late");

    label = "bench";
    check(cases == CASES, "every case ran");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
