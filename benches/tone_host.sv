// Tone host for d_cosim

module tone_host (
  input  logic [1:0]  in,
  output logic [31:0] out
);
  `include "tone_words.svh"

  logic        clk_word, rst_n;
  logic [$clog2(WORD_COUNT)-1:0] index;
  logic [95:0] x;

  assign clk_word = in[0];
  assign rst_n    = in[1];

  // wait out the two edges that the modulator ignores after reset
  logic [1:0] start;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      start <= '0;
    else
      start <= {start[0], 1'b1};

  // step through the words, then hold the last one
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      index <= '0;
    else if (start[1] && index != $bits(index)'(WORD_COUNT - 1))
      index <= index + 1'b1;

  assign x = WORDS[index];

  efb_modulator modulator (
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .x        (x),
    .code     (out)
  );
endmodule
