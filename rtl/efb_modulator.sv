// Error-feedback modulator, 8x8 block form

/* verilator lint_off UNUSEDSIGNAL */
module efb_modulator (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [95:0] x,
  output logic [31:0] code
);

  // Partial products of m x for m = -9 .. 9, at most two terms each. A negative
  // term enters inverted, and its +1 is counted by pp_ones.
  function automatic logic [7:0] pp_a(input logic [7:0] v, input int m);
    case (m)
      1:       pp_a = v;
      2, 3:    pp_a = v << 1;
      4, 5, 6: pp_a = v << 2;
      7, 8, 9: pp_a = v << 3;
      -1:      pp_a = ~v;
      -2:      pp_a = ~(v << 1);
      -3, -4, -5: pp_a = ~(v << 2);
      -6, -7, -8, -9: pp_a = ~(v << 3);
      default: pp_a = 8'd0;
    endcase
  endfunction

  function automatic logic [7:0] pp_b(input logic [7:0] v, input int m);
    case (m)
      3, 5, 9, -3, -7: pp_b = v;
      6, -6:   pp_b = v << 1;
      7, -5, -9: pp_b = ~v;
      default: pp_b = 8'd0;
    endcase
  endfunction

  function automatic bit pp_two(input int m);
    case (m)
      3, 5, 6, 7, 9, -3, -5, -6, -7, -9: pp_two = 1'b1;
      default: pp_two = 1'b0;
    endcase
  endfunction

  function automatic int pp_ones(input int m);
    case (m)
      7, -1, -2, -3, -4, -6, -7, -8: pp_ones = 1;
      -5, -9:  pp_ones = 2;
      default: pp_ones = 0;
    endcase
  endfunction

  // Constant of sample k: the +1 of every inverted partial product, and 16 w for
  // every term -w f(j), because f enters as f + 16 = {~f[4], f[3:0]} to keep the sign
  // extension off its fanout.
  function automatic logic [7:0] offset(input int k);
    int n;
    n = pp_ones(k + 2) + pp_ones(-(k + 1));
    for (int w = 3; w <= k + 1; w++) n += pp_ones(-w) + 16 * w;
    if (k >= 1) n += 1 + 16 * 2;
    offset = 8'(n);
  endfunction

  function automatic logic [15:0] csa(input logic [7:0] a, input logic [7:0] b,
                                      input logic [7:0] c);
    csa = {a ^ b ^ c, (a[6:0] & b[6:0]) | (a[6:0] & c[6:0]) | (b[6:0] & c[6:0]), 1'b0};
  endfunction

  // stage 0, word sampled
  logic [95:0] x_q;
  logic        v1_q;

  // stage 1, clamp, input accumulator and its weighted sums
  logic [95:0] xx;       // X = clamp(x) + 1920
  logic [63:0] uu;       // u(k) = u(k-1) - X(k)
  logic [55:0] gu;       // sum of (k-j+1) u(j) over j <= k, plus offset(k), k = 1 .. 7
  logic [7:0]  u_q;
  for (genvar k = 0; k < 8; k++) begin : g_in
    logic [11:0] xi, xc;
    assign xi = x_q[12*k +: 12];
    assign xc = ($signed(xi) < -12'sd1184) ? 12'hB60 :
                ($signed(xi) >  12'sd1183) ? 12'h49F : xi;
    assign xx[12*k +: 12] = xc + 12'd1920;
  end
  for (genvar k = 0; k < 8; k++) begin : g_u
    logic [7:0] acc [0:8];
    assign acc[0] = u_q;
    for (genvar i = 0; i <= k; i++) begin : g_i
      assign acc[i+1] = acc[i] - xx[12*i +: 8];
    end
    assign uu[8*k +: 8] = acc[k+1];
  end

  function automatic logic [7:0] weighted(input logic [63:0] u, input int k);
    weighted = offset(k);
    for (int j = 0; j <= k; j++) weighted += 8'(k - j + 1) * u[8*j +: 8];
  endfunction

  for (genvar k = 1; k < 8; k++) begin : g_gu
    assign gu[8*(k-1) +: 8] = weighted(uu, k);
  end

  logic [55:0] gu_q;
  logic [95:0] x2_q;

  // stage 2, the loop
  // T(k) = e(k) + f(k-1) is summed carry-save and resolved only in the candidates of
  // f(k), which f(k-1) then selects. The state registers keep their names for the
  // loop-timing script, and the inverted copies split the fanout of e(-1), e(-2), f(-1).
  (* keep *) logic [63:0] e_q;   // errors of the last word
  (* keep *) logic [15:0] ne_q;  // ~e(-1), ~e(-2) for the bases of samples 2 .. 7
  (* keep *) logic [4:0]  nf_q;  // ~f(-1) for the side sums
  (* keep *) logic [7:0]  t0s_q, t0c_q;   // T(0), carry-save
  logic [63:0] ee;
  logic [7:0]  e1, e2;           // e(-1), e(-2) for samples 2 .. 7
  logic [4:0]  fm1;
  assign e1  = ~ne_q[15:8];
  assign e2  = ~ne_q[7:0];
  assign fm1 = e_q[63:59];

  for (genvar k = 0; k < 8; k++) begin : g_loop
    logic [4:0] f1, f;             // f(k-1), f(k)
    logic [2:0] l;
    logic [7:0] a, b;              // T(k) = a + b
    if (k == 0) begin : g_first
      assign f1 = fm1;
    end else begin : g_next
      assign f1 = g_loop[k-1].f;
    end

    // base (k+2) e(-1) - (k+1) e(-2) + sum of (k-j+1) u(j), formed ahead for sample 0
    logic [15:0] r3;
    if (k == 0) begin : g_base0
      assign r3 = {t0s_q, t0c_q};
    end else begin : g_base
      logic [15:0] r1, r2;
      logic [7:0]  b1, b2;
      assign b1 = (k < 2) ? e_q[63:56] : e1;
      assign b2 = (k < 2) ? e_q[55:48] : e2;
      if (pp_two(k + 2)) begin : g_r1
        assign r1 = csa(gu_q[8*(k-1) +: 8], pp_a(b1, k + 2), pp_b(b1, k + 2));
      end else begin : g_r1h
        assign r1 = {gu_q[8*(k-1) +: 8], pp_a(b1, k + 2)};
      end
      assign r2 = csa(r1[15:8], r1[7:0], pp_a(b2, -(k + 1)));
      if (pp_two(-(k + 1))) begin : g_r3
        assign r3 = csa(r2[15:8], r2[7:0], pp_b(b2, -(k + 1)));
      end else begin : g_r3h
        assign r3 = r2;
      end
    end

    // side sum: -(k-j) f(j) for j = -1 .. k-3, then -2 f(k-2)
    for (genvar j = 0; j + 2 <= k; j++) begin : g_side
      localparam int W = k - j + 1;   // weight of f(j-1)
      logic [7:0]  fj;
      logic [15:0] in, m1, m2;
      if (j == 0) begin : g_state
        assign fj = {3'b000, nf_q[4], ~nf_q[3:0]};
        assign in = r3;
      end else begin : g_word
        assign fj = {3'b000, ~g_loop[j-1].f[4], g_loop[j-1].f[3:0]};
        assign in = g_side[j-1].m2;
      end
      assign m1 = csa(in[15:8], in[7:0], pp_a(fj, -W));
      if (pp_two(-W)) begin : g_two
        assign m2 = csa(m1[15:8], m1[7:0], pp_b(fj, -W));
      end else begin : g_one
        assign m2 = m1;
      end
    end
    if (k == 0) begin : g_t0
      assign {a, b} = r3;
    end else begin : g_t
      logic [7:0]  f2;
      logic [15:0] in;
      if (k == 1) begin : g_second
        assign f2 = {3'b000, ~fm1[4], fm1[3:0]};
        assign in = r3;
      end else begin : g_later
        assign f2 = {3'b000, ~g_loop[k-2].f[4], g_loop[k-2].f[3:0]};
        assign in = g_side[k-2].m2;
      end
      assign {a, b} = csa(in[15:8], in[7:0], ~(f2 << 1));
    end

    // candidates (T(k) >> 3) + d without the carry from the low bits, d = -2 .. 3
    logic [3:0]  lo;
    logic [29:0] c;
    assign lo = {1'b0, a[2:0]} + {1'b0, b[2:0]};
    for (genvar d = 0; d < 6; d++) begin : g_cand
      localparam logic [4:0] D5 = 5'(d - 2);
      assign c[5*d +: 5] = a[7:3] + b[7:3] + D5;
    end
    efb_select select (.f1(f1), .lo(lo), .c(c), .f(f), .l(l));
    assign ee[8*k +: 8] = {f, l};
  end

  // T(0) of the next word, 2 e(7) - e(6) + u(0) = 2 T(7) - 10 f(6) - l(6) + u(0),
  // from the carry-save T(7), with f(6) last
  logic [7:0]  u0, f6z;
  logic [15:0] n1, n2, n3, n4;
  assign u0  = (v1_q ? uu[7:0] : 8'd0) + 8'(1 + 2 + 160);   // ~l(6), ~(8 f), ~(2 f), f = f6z - 16
  assign f6z = {3'b000, ~ee[55], ee[54:51]};
  assign n1 = csa(g_loop[7].a << 1, g_loop[7].b << 1, u0);
  assign n2 = csa(n1[15:8], n1[7:0], ~{5'b00000, ee[50:48]});
  assign n3 = csa(n2[15:8], n2[7:0], ~(f6z << 3));
  assign n4 = csa(n3[15:8], n3[7:0], ~(f6z << 1));

  logic [95:0] x3_q;
  logic [23:0] ep_q;     // {e(-1), e(-2), e(-3)} of the word in stage 3

  // stage 3, codes from registered errors
  // v + e = 256 y exactly, so y = (X - F + e) >> 8, taken modulo 4096.
  logic [87:0] ext;      // e(-3) .. e(7) of the word in stage 3, e(m) at ext[8*(m+3)]
  logic [31:0] y;
  assign ext = {e_q, ep_q};
  for (genvar k = 0; k < 8; k++) begin : g_code
    logic [11:0] e0, d1, d2, d3, f1, f2, s;
    assign e0 = {{4{ext[8*(k+3)+7]}}, ext[8*(k+3) +: 8]};
    assign d1 = {{4{ext[8*(k+2)+7]}}, ext[8*(k+2) +: 8]};
    assign d2 = {{4{ext[8*(k+1)+7]}}, ext[8*(k+1) +: 8]};
    assign d3 = {{4{ext[8*k+7]}},     ext[8*k +: 8]};
    assign f1 = {{7{ext[8*(k+2)+7]}}, ext[8*(k+2)+3 +: 5]};
    assign f2 = {{7{ext[8*(k+1)+7]}}, ext[8*(k+1)+3 +: 5]};
    // X - F + e with F = 3e1 - f1 - 3e2 + f2 + e3
    assign s = x3_q[12*k +: 12] - 12'd3 * d1 + f1 + 12'd3 * d2 - f2 - d3 + e0;
    assign y[4*k +: 4] = s[11:8];
  end

  // reset synchronizer
  // Only these two flops take rst_n, because its release can come less than one clk period
  // before the first clk_word edge. The other registers leave reset on the second edge after
  // the release, over a whole word, and sample their first word on the third.
  logic [1:0] reset_sync_q;
  logic       reset_word_n;
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) reset_sync_q <= 2'b00;
    else        reset_sync_q <= {reset_sync_q[0], 1'b1};
  end
  assign reset_word_n = reset_sync_q[1];

  // pipeline registers
  // Codes of the word sampled on edge w leave on edge w + 3. Pipeline bubbles after
  // reset carry u = 0 and X = 0, which keeps the error state at 0 for the first word.
  always_ff @(posedge clk_word or negedge reset_word_n) begin
    if (!reset_word_n) begin
      x_q  <= '0;
      v1_q <= 1'b0;
      u_q  <= '0;
      gu_q <= {offset(7), offset(6), offset(5), offset(4), offset(3), offset(2), offset(1)};
      x2_q <= '0;
      e_q  <= '0;
      t0s_q <= '0;
      t0c_q <= '0;
      ne_q <= '1;
      nf_q <= '1;
      ep_q <= '0;
      x3_q <= '0;
      code <= '0;
    end else begin
      x_q  <= x;
      v1_q <= 1'b1;
      if (v1_q) u_q <= uu[63:56];
      gu_q <= v1_q ? gu : {offset(7), offset(6), offset(5), offset(4), offset(3), offset(2), offset(1)};
      x2_q <= v1_q ? xx : 96'd0;
      e_q  <= ee;
      {t0s_q, t0c_q} <= n4;
      ne_q <= ~ee[63:48];
      nf_q <= ~ee[63:59];
      ep_q <= e_q[63:40];
      x3_q <= x2_q;
      code <= y;
    end
  end

endmodule
/* verilator lint_on UNUSEDSIGNAL */

/* verilator lint_off DECLFILENAME */
// One sample of the loop: f(k) and the low bits of e(k) from f(k-1)
module efb_select (
  input  logic [4:0]  f1,          // f(k-1)
  input  logic [3:0]  lo,          // T(k) mod 8 with the carry into bit 3
  input  logic [29:0] c,           // T(k) >> 3 without that carry, plus d = -2 .. 3
  output logic [4:0]  f,
  output logic [2:0]  l
);
  // pick by the carry and the high bits of f(k-1) first, then by the borrow
  logic       borrow;
  logic [4:0] pick [0:1];
  assign borrow = lo[2:0] < f1[2:0];
  assign l = lo[2:0] - f1[2:0];
  for (genvar br = 0; br < 2; br++) begin : g_borrow
    always_comb begin
      // index d + 2 with d = carry - (f(k-1) >>> 3) - borrow
      case ({lo[3], f1[4:3]})
        3'b0_10: pick[br] = c[5*(4 - br) +: 5];
        3'b0_11: pick[br] = c[5*(3 - br) +: 5];
        3'b0_00: pick[br] = c[5*(2 - br) +: 5];
        3'b0_01: pick[br] = c[5*(1 - br) +: 5];
        3'b1_10: pick[br] = c[5*(5 - br) +: 5];
        3'b1_11: pick[br] = c[5*(4 - br) +: 5];
        3'b1_00: pick[br] = c[5*(3 - br) +: 5];
        default: pick[br] = c[5*(2 - br) +: 5];
      endcase
    end
  end
  assign f = borrow ? pick[1] : pick[0];
endmodule
/* verilator lint_on DECLFILENAME */
