// ============================================================================
// reset_tb.sv: reset from t = 0, no unknown controller output
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

  localparam real TCK  = 25.0;          // 40 MHz
  localparam real SLOT = TCK / 2.0;
  localparam int  NC   = 4;             // case i: PD = i[0] in reset, OUTP/OUTN X = i[1]

  logic CLK = 1'b0, RST_N = 1'b0;       // reset asserted from t = 0
  logic [NC-1:0] PD     = 4'b1010;
  logic [NC-1:0] NS     = 4'b0101;      // each mode once: NS, DITHER = 1 0, 0 1, 1 1, 0 0
  logic [NC-1:0] DITHER = 4'b0110;

  always #(SLOT) CLK = ~CLK;

  `include "tb_fail.svh"

  // ---- four controllers, each with its own model ------------------------------
  wire [25:0] outs [NC];                // TRACK TOPSW SHARE CLEAR CLKC EN DSH DTH DP DN DOUT DVALID
  wire [NC-1:0] dvalid;
  bit  armed = 1'b0;                    // RST_N low for a whole clock
  bit  [NC-1:0] clkc_seen = '0;

  for (genvar i = 0; i < NC; i++) begin : c
    wire  a_outp, a_outn, outp, outn;
    wire  TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID;
    wire  [5:0] DP, DN;
    wire  [4:0] DOUT;

    // comparator outputs unknown until the first CLKC in the X cases
    assign outp = (i >= 2 && !clkc_seen[i]) ? 1'bx : a_outp;
    assign outn = (i >= 2 && !clkc_seen[i]) ? 1'bx : a_outn;

    lumas_ctrl u_ctrl (.CLK, .RST_N, .PD(PD[i]), .NS(NS[i]), .DITHER(DITHER[i]),
                       .OUTP(outp), .OUTN(outn),
                       .TRACK, .TOPSW, .SHARE, .CLEAR, .CLKC, .EN, .DSH, .DTH,
                       .DP, .DN, .DOUT, .DVALID);
    lumas_analog u_ana (.TRACK, .TOPSW, .SHARE, .CLEAR, .CLKC, .EN, .DSH, .DTH,
                        .DP, .DN, .OUTP(a_outp), .OUTN(a_outn));

    initial u_ana.x = 3.3 - 2.9 * i;    // a different code in each case

    assign outs[i]   = {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DP, DN, DOUT, DVALID};
    assign dvalid[i] = DVALID;

    always @(posedge CLKC) clkc_seen[i] = 1'b1;

    // any change to X or Z once armed
    always @(outs[i])
      if (armed && $isunknown(outs[i]))
        fail($sformatf("case %0d: output X/Z %b", i, outs[i]));
  end

  // ---- every CLK edge, just after it -------------------------------------------
  // known outputs; the power-down state while RST_N or PD is held (DTH 0)
  localparam logic [25:0] PDS = {7'b0101010, 1'b0, 6'b0_10000, 6'b1_01111, 5'd0, 1'b0};

  int nedge = 0;
  always @(CLK) if (armed) begin : edge_chk
    string where;
    #0.05;
    where = $sformatf("%0s edge, RST_N %b", pick(CLK, "rising", "falling"), RST_N);
    for (int i = 0; i < NC; i++) begin
      if ($isunknown(outs[i]))
        fail($sformatf("case %0d, %0s: output X/Z %b", i, where, outs[i]));
      else if ((!RST_N || PD[i]) && outs[i] !== PDS)
        fail($sformatf("case %0d, %0s, PD %b: outputs %b, power-down state %b", i, where, PD[i], outs[i], PDS));
    end
    nedge++;
  end

  int ndv [NC];
  for (genvar i = 0; i < NC; i++) begin : count
    always @(posedge dvalid[i]) if (RST_N) ndv[i]++;
  end

  initial begin
    for (int i = 0; i < NC; i++) ndv[i] = 0;
    // low for a whole clock: a rising and a falling edge
    @(posedge CLK);
    @(negedge CLK);
    #0.01 armed = 1'b1;
    repeat (3) @(posedge CLK);

    // release between edges; PD falls 10 cycles later in the PD cases
    #(3.0) RST_N = 1'b1;
    repeat (10) @(posedge CLK);
    #4.0 PD = '0;
    repeat (8 * 8) @(posedge CLK);      // eight frames

    for (int i = 0; i < NC; i++)
      if (ndv[i] < 7)
        fail($sformatf("case %0d: %0d codes in eight frames after release", i, ndv[i]));
    if (clkc_seen != '1) fail($sformatf("CLKC never rose (cases %b)", ~clkc_seen));
    $display("INFO: %0d edges checked in %0d cases", nedge, NC);
    $display("failures = %0d", nfail);
    $finish(0);
  end

endmodule

`default_nettype wire
