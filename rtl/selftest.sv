`timescale 1ns/1ps

// PRBS-7 self-test for the receiver channel. While enabled, every clock sends one
// PRBS bit by gating code onto bit, and dout is registered at every edge. The
// registered decision is compared with the bit sent LATENCY edges earlier, and
// after 127 compared bits done is asserted and counting stops.
module selftest #(
  parameter int LATENCY = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] code,
  input  logic       dout,
  output logic [3:0] \bit ,
  output logic [3:0] rcode,
  output logic [7:0] errors,
  output logic       done
);

  logic [6:0] prbs;
  logic       dout_q;
  logic [LATENCY:0] sent;
  logic [LATENCY:0] valid;
  logic [6:0] count;

  wire sending = enable && !done;
  wire next_bit = prbs[6] ^ prbs[5];

  // PRBS and launch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs <= 7'h7f;
      \bit <= 4'b0;
    end else if (sending) begin
      prbs <= {prbs[5:0], next_bit};
      \bit <= next_bit ? code : 4'b0;
    end else begin
      \bit <= 4'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rcode <= 4'b0;
    else        rcode <= code;
  end

  // sent-bit history, sent[0] is the bit on the outputs now
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sent  <= '0;
      valid <= '0;
    end else begin
      sent  <= {sent[LATENCY-1:0], sending & next_bit};
      valid <= {valid[LATENCY-1:0], sending};
    end
  end

  // compare and count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout_q <= 1'b0;
      count  <= '0;
      errors <= '0;
      done   <= 1'b0;
    end else begin
      dout_q <= dout;
      if (valid[LATENCY] && !done) begin
        if (dout_q !== sent[LATENCY] && errors != 8'hff)
          errors <= errors + 8'd1;
        count <= count + 7'd1;
        if (count == 7'd126)
          done <= 1'b1;
      end
    end
  end

endmodule
