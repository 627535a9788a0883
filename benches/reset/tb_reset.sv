// Reset test of efb_modulator
`timescale 1ns/1ps
module tb_reset;
  logic        clk_word = 1'b0;
  logic        rst_n;
  logic [95:0] x;
  logic [31:0] code;

  efb_modulator dut (.clk_word(clk_word), .rst_n(rst_n), .x(x), .code(code));

  always #5 clk_word = ~clk_word;

  function automatic int unknown_bits(input logic [31:0] v);
    int n = 0;
    for (int i = 0; i < 32; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) n++;
    return n;
  endfunction

  int total = 0;
  int n;
  initial begin
    rst_n = 1'b1;
    x = 'x;                       // unknown input before and during reset
    @(posedge clk_word); @(posedge clk_word); #1;
    $display("before reset: %0d unknown code bits (registers never initialised)", unknown_bits(code));
    #2 rst_n = 1'b0;              // asynchronous assertion, between edges
    #1;
    $display("during reset: %0d unknown code bits", unknown_bits(code));
    @(posedge clk_word); @(posedge clk_word);
    #2 rst_n = 1'b1;              // release between edges
    #1;
    n = unknown_bits(code);
    total += n;
    $display("after release: %0d unknown code bits", n);
    for (int w = 0; w < 8; w++) begin
      x = {$urandom(), $urandom(), $urandom()};
      @(posedge clk_word); #1;
      n = unknown_bits(code);
      total += n;
      $display("after edge %0d: code = %h, %0d unknown bits", w, code, n);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end
endmodule
