`timescale 1ns/1ps

// Reset test of selftest, with every other input unknown until reset is asserted
module selftest_reset_tb;

  localparam realtime PERIOD = 4.0;
  localparam int CYCLES_IN_RESET = 3;
  localparam int CYCLES_CHECKED = 8;
  localparam logic [3:0] CODE = 4'd12;

  logic clk;
  logic rst_n;
  logic enable;
  logic [3:0] code;
  logic dout;
  wire [3:0] sent_code;
  wire [3:0] rcode;
  wire [7:0] errors;
  wire done;

  logic [16:0] unknown = '0;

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

  // X or Z on any output bit
  task automatic look();
    logic [16:0] outputs = {sent_code, rcode, errors, done};

    for (int i = 0; i < 17; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    #10;

    clk = 1'b0;
    enable = 1'b1;
    code = CODE;
    dout = 1'b0;
    fork
      forever #(PERIOD / 2) clk = !clk;
    join_none
    repeat (CYCLES_IN_RESET) @(posedge clk);

    @(negedge clk);
    rst_n = 1'b1;
    #0.1 look();
    repeat (CYCLES_CHECKED) begin
      @(negedge clk);
      look();
    end

    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
