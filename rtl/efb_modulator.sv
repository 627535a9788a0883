// Error-feedback modulator, 8x8 block form

/* verilator lint_off UNUSEDSIGNAL */
module efb_modulator (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [95:0] x,
  output logic [31:0] code
);

  // e >>> 3 as a byte
  function automatic logic [7:0] fsh(input logic [7:0] e);
    fsh = {{3{e[7]}}, e[7:3]};
  endfunction

  // stage 0, word sampled
  logic [95:0] x_q;
  logic        v1_q;     // 1 once x_q holds a sampled word

  // stage 1, clamp and input prefix sums
  logic [95:0] xx;       // X = clamp(x) + 1920, 12-bit unsigned, per sample
  logic [63:0] gx;       // GX(k) mod 256
  for (genvar k = 0; k < 8; k++) begin : g_in
    logic [11:0] xi, xc;
    assign xi = x_q[12*k +: 12];
    assign xc = ($signed(xi) < -12'sd1184) ? 12'hB60 :      // -1184
                ($signed(xi) >  12'sd1183) ? 12'h49F : xi;   //  1183
    assign xx[12*k +: 12] = xc + 12'd1920;
  end
  for (genvar k = 0; k < 8; k++) begin : g_gx
    logic [7:0] acc [0:8];   // acc[i+1] = acc[i] - h(k-i) X(i)
    assign acc[0] = 8'd0;
    for (genvar i = 0; i <= k; i++) begin : g_i
      localparam int HI = (k - i + 1) * (k - i + 2) / 2;
      localparam logic [7:0] H = HI[7:0];
      assign acc[i+1] = acc[i] - H * xx[12*i +: 8];
    end
    assign gx[8*k +: 8] = acc[k+1];
  end

  logic [63:0] gx_q;
  logic [95:0] x2_q;

  // stage 2, the loop
  // Each e(k) is T(k) - f(k-1) modulo 256, so the only add on the loop takes the
  // late 5-bit f of the previous sample. T(k) collects f(j) as each one settles.
  logic [63:0] e_q;      // errors of the last word through the loop (state)
  logic [7:0]  sa, sb, sc, fa, fb;
  assign sa = e_q[63:56];   // e(-1)
  assign sb = e_q[55:48];   // e(-2)
  assign sc = e_q[47:40];   // e(-3)
  assign fa = fsh(sa);
  assign fb = fsh(sb);

  logic [63:0] ee;       // e(k) of the word in the loop
  for (genvar k = 0; k < 8; k++) begin : g_loop
    localparam int LAI = (k + 2) * (k + 3) / 2;
    localparam int LBI = -(k + 1) * (k + 3);
    localparam int LCI = (k + 1) * (k + 2) / 2;
    localparam int HKI = (k + 1) * (k + 2) / 2;
    localparam int K1I = -(k + 1);
    localparam logic [7:0] LA = LAI[7:0];
    localparam logic [7:0] LB = LBI[7:0];
    localparam logic [7:0] LC = LCI[7:0];
    localparam logic [7:0] HK = HKI[7:0];
    localparam logic [7:0] K1 = K1I[7:0];
    logic [7:0] base;        // GS(k) + GX(k): flop outputs only
    logic [7:0] acc [0:7];   // side sum; acc[j+1] = acc[j] - (k-j) f(j)
    logic [7:0] t;           // T(k)
    logic [7:0] e;           // e(k)
    logic [7:0] f;           // f(k) = e(k) >>> 3
    assign base = LA * sa + LB * sb + LC * sc + HK * fb + K1 * fa + gx_q[8*k +: 8];
    assign acc[0] = base;
    for (genvar j = 0; j + 2 <= k; j++) begin : g_side
      localparam int CJI = k - j;
      localparam logic [7:0] CJ = CJI[7:0];
      assign acc[j+1] = acc[j] - CJ * g_loop[j].f;
    end
    if (k == 0) begin : g_first
      assign t = acc[0];
      assign e = t;
    end else begin : g_next
      assign t = acc[k-1];
      assign e = t - g_loop[k-1].f;   // the loop add: late 5-bit operand f(k-1)
    end
    assign f = fsh(e);
    assign ee[8*k +: 8] = e;
  end

  logic [95:0] x3_q;
  logic [23:0] ep_q;     // {e(-1), e(-2), e(-3)} of the word in stage 3

  // stage 3, codes from registered errors
  // v + e = 256 y exactly, so y = (X - F + e) >> 8, taken modulo 4096.
  logic [87:0] ext;      // e(-3) .. e(7) of the word in stage 3, e(m) at ext[8*(m+3)]
  logic [31:0] y;
  assign ext = {e_q, ep_q};
  for (genvar k = 0; k < 8; k++) begin : g_code
    logic [11:0] e0, e1, e2, e3, f1, f2, s;
    assign e0 = {{4{ext[8*(k+3)+7]}}, ext[8*(k+3) +: 8]};
    assign e1 = {{4{ext[8*(k+2)+7]}}, ext[8*(k+2) +: 8]};
    assign e2 = {{4{ext[8*(k+1)+7]}}, ext[8*(k+1) +: 8]};
    assign e3 = {{4{ext[8*k+7]}},     ext[8*k +: 8]};
    assign f1 = {{7{ext[8*(k+2)+7]}}, ext[8*(k+2)+3 +: 5]};
    assign f2 = {{7{ext[8*(k+1)+7]}}, ext[8*(k+1)+3 +: 5]};
    // X - F + e with F = 3e1 - f1 - 3e2 + f2 + e3
    assign s = x3_q[12*k +: 12] - 12'd3 * e1 + f1 + 12'd3 * e2 - f2 - e3 + e0;
    assign y[4*k +: 4] = s[11:8];
  end

  // pipeline registers
  // Codes of the word sampled on edge w leave on edge w + 3. Pipeline bubbles after
  // reset carry GX = 0, which keeps the error state at 0 for the first word.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      x_q  <= '0;
      v1_q <= 1'b0;
      gx_q <= '0;
      x2_q <= '0;
      e_q  <= '0;
      ep_q <= '0;
      x3_q <= '0;
      code <= '0;
    end else begin
      x_q  <= x;
      v1_q <= 1'b1;
      gx_q <= v1_q ? gx : 64'd0;
      x2_q <= v1_q ? xx : 96'd0;
      e_q  <= ee;
      ep_q <= e_q[63:40];
      x3_q <= x2_q;
      code <= y;
    end
  end

endmodule
/* verilator lint_on UNUSEDSIGNAL */
