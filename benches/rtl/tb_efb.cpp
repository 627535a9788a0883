// Verilator testbench for efb_modulator.
// Reads a stimulus file (argv[1]) with one command a line:
//   R                       reset: rst_n low for 3 clk_word periods (x = 0), then release
//   W <xhex24> <codehex8>   drive one word x[95:0]; <codehex8> is the expected code word
// After a release the modulator ignores the words on its first two clk_word edges and
// takes its first word on the third (IGNORED_EDGES = 2). The codes of the word sampled
// at edge w are read after edge w+3 (LATENCY = 3).
// Writes one line "<index> <codehex8>" per word to argv[2] and checks each code
// against the expected one (self-checking); prints a summary, exit 1 on mismatch.
#include <cstdio>
#include <cstdint>
#include <cstring>
#include <string>
#include <vector>
#include <memory>
#include "verilated.h"
#include "Vefb_modulator.h"

static const int LATENCY = 3;
static const int IGNORED_EDGES = 2;

struct Word { bool reset; uint32_t x[3]; uint32_t expect; };

int main(int argc, char **argv) {
  if (argc < 3) { std::fprintf(stderr, "usage: %s stim.txt codes.txt\n", argv[0]); return 2; }
  auto ctx = std::make_unique<VerilatedContext>();
  auto dut = std::make_unique<Vefb_modulator>(ctx.get());
  FILE *fi = std::fopen(argv[1], "r");
  FILE *fo = std::fopen(argv[2], "w");
  if (!fi || !fo) { std::perror("open"); return 2; }

  std::vector<Word> cmds;
  char line[256];
  while (std::fgets(line, sizeof line, fi)) {
    Word w{};
    if (line[0] == 'R') { w.reset = true; cmds.push_back(w); continue; }
    if (line[0] != 'W') continue;
    char xs[64]; unsigned ex;
    if (std::sscanf(line + 1, "%63s %x", xs, &ex) != 2 || std::strlen(xs) != 24) {
      std::fprintf(stderr, "bad line: %s", line); return 2;
    }
    for (int i = 0; i < 3; i++) {                 // xs is MSB first
      char chunk[9]; std::memcpy(chunk, xs + 8 * (2 - i), 8); chunk[8] = 0;
      w.x[i] = (uint32_t)std::strtoul(chunk, nullptr, 16);
    }
    w.expect = ex;
    cmds.push_back(w);
  }
  std::fclose(fi);

  auto tick = [&]() {                              // one full clk_word period
    dut->clk_word = 0; dut->eval(); ctx->timeInc(5);
    dut->clk_word = 1; dut->eval(); ctx->timeInc(5);
  };
  auto setx = [&](const uint32_t *x) { for (int i = 0; i < 3; i++) dut->x[i] = x[i]; };
  const uint32_t zero[3] = {0, 0, 0};
  const uint32_t ignored[3] = {0xff7ff7ff, 0xf7ff7ff7, 0x7ff7ff7f};

  dut->clk_word = 0; dut->rst_n = 1; setx(zero); dut->eval();
  long words = 0, bad = 0;
  // pending words in flight: (word index, expected, edges since sampled)
  struct Pend { long idx; uint32_t expect; int age; };
  std::vector<Pend> pend;
  auto after_edge = [&]() {
    for (auto &p : pend) p.age++;
    while (!pend.empty() && pend.front().age == LATENCY) {
      uint32_t got = dut->code;
      std::fprintf(fo, "%ld %08x\n", pend.front().idx, got);
      if (got != pend.front().expect) bad++;
      pend.erase(pend.begin());
    }
  };
  for (size_t c = 0; c < cmds.size(); c++) {
    if (cmds[c].reset) {
      // flush words still in flight before resetting
      while (!pend.empty()) { setx(zero); tick(); after_edge(); }
      setx(zero);
      dut->clk_word = 0; dut->rst_n = 0; dut->eval(); ctx->timeInc(1);
      for (int i = 0; i < 3; i++) tick();
      dut->clk_word = 0; dut->eval(); ctx->timeInc(2);
      dut->rst_n = 1; dut->eval(); ctx->timeInc(2);
      if (dut->code != 0) { std::fprintf(stderr, "code not 0 after reset\n"); bad++; }
      // drive full-scale words that a modulator taking them too early would turn into codes
      for (int i = 0; i < IGNORED_EDGES; i++) { setx(ignored); tick(); }
      if (dut->code != 0) { std::fprintf(stderr, "code not 0 before the first word\n"); bad++; }
      std::fprintf(fo, "R\n");
      continue;
    }
    setx(cmds[c].x);
    tick();                                          // edge w samples this word
    after_edge();                                    // ages the words already in flight
    pend.push_back({words, cmds[c].expect, 0});
    words++;
  }
  while (!pend.empty()) { setx(zero); tick(); after_edge(); }
  std::fclose(fo);
  dut->final();
  std::printf("tb_efb: words = %ld, word mismatches = %ld\n", words, bad);
  return bad ? 1 : 0;
}
