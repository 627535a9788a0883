// Reset test of efb_modulator
`timescale 1ns/1ps
module tb_reset;
  localparam int START_WORDS = 4;

  logic        clk_word = 1'b0;
  logic        rst_n;
  logic [95:0] x;
  logic [31:0] code;

  efb_modulator dut (.clk_word(clk_word), .rst_n(rst_n), .x(x), .code(code));

  logic [95:0] start_x    [START_WORDS];
  logic [31:0] start_code [START_WORDS];

  function automatic int unknown_bits(input logic [31:0] v);
    int n = 0;
    for (int i = 0; i < 32; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) n++;
    return n;
  endfunction

  // Raise clk_word, wait for code, then drop it
  task automatic rise();
    clk_word = 1'b1;
    #2;
  endtask

  task automatic fall();
    #3 clk_word = 1'b0;
    #5;
  endtask

  int total = 0;
  int start_errors = 0;
  int n;

  // Release with the clock running
  task automatic free_running_release();
    x = 'x;
    rise(); fall(); rise(); fall();
    $display("before reset: %0d unknown code bits (registers never initialised)", unknown_bits(code));
    #2 rst_n = 1'b0;
    #1;
    $display("during reset: %0d unknown code bits", unknown_bits(code));
    rise(); fall(); rise(); fall();
    #2 rst_n = 1'b1;
    #1;
    n = unknown_bits(code);
    total += n;
    $display("after release: %0d unknown code bits", n);
    x = {$urandom(), $urandom(), $urandom()};
    for (int w = 0; w < 8; w++) begin
      rise();
      n = unknown_bits(code);
      total += n;
      $display("after edge %0d: code = %h, %0d unknown bits", w, code, n);
      x = {$urandom(), $urandom(), $urandom()};
      fall();
    end
  endtask

  // Release as the serializer sees it
  // clk_word stands still while rst_n is low and rises first gap ns after the release. x is
  // unknown on the first two edges, which the modulator must ignore, and carries the start
  // words from the third edge (E2) on, so code must stay 0 up to E4 and give the codes of
  // start word i after edge E5 + i.
  function automatic logic [95:0] word_at(input int w);
    if (w < 2) return 'x;
    if (w < 2 + START_WORDS) return start_x[w - 2];
    return '0;
  endfunction

  task automatic serializer_release(input realtime gap);
    int errors = 0;
    int unknown = 0;
    logic [31:0] want;
    #1 rst_n = 1'b0;
    x = word_at(0);
    #5 rst_n = 1'b1;
    #(gap);
    for (int w = 0; w < 5 + START_WORDS; w++) begin
      rise();
      want = (w < 5) ? 32'h0 : start_code[w - 5];
      n = unknown_bits(code);
      unknown += n;
      if (code !== want) errors++;
      $display("release %.2f ns before E0, after edge E%0d: code = %h, expected %h", gap, w, code, want);
      x = word_at(w + 1);
      fall();
    end
    total += unknown;
    start_errors += errors;
    $display("release %.2f ns before E0: %0d unknown code bits, %0d words off the expected start",
             gap, unknown, errors);
  endtask

  initial begin
    string words_file, codes_file;
    if (!$value$plusargs("start_x=%s", words_file) || !$value$plusargs("start_code=%s", codes_file)) begin
      $display("no start words given");
      $finish;
    end
    $readmemh(words_file, start_x);
    $readmemh(codes_file, start_code);
    for (int i = 0; i < START_WORDS; i++)
      if ($isunknown(start_x[i]) || $isunknown(start_code[i])) begin
        $display("start word %0d unreadable", i);
        $finish;
      end

    rst_n = 1'b1;
    free_running_release();
    serializer_release(1.25);
    serializer_release(0.78);

    $display("start_errors = %0d", start_errors);
    $display("unknown_outputs = %0d", total);
    $finish;
  end
endmodule
