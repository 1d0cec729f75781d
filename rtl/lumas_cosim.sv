// ============================================================================
// lumas_cosim.sv: controller wrapper for ngspice d_cosim
// ============================================================================
// d_cosim maps an instance's first node to the vector's top bit
// (benches/ctrl_cosim.inc lists the nodes in this order).

`timescale 1ns / 1ps
`default_nettype none

module lumas_cosim (
  input  wire [6:0]  din,           // CLK RST_N PD NS DITHER OUTP OUTN
  output wire [26:0] dout
);

  wire        track, topsw, share, clear, clkc, en, dsh, dth, dvalid;
  wire [5:0]  dp, dn;
  wire [4:0]  code;
  wire [25:0] ctrl_out;

  lumas_ctrl u_ctrl (
    .CLK   (din[6]),
    .RST_N (din[5]),
    .PD    (din[4]),
    .NS    (din[3]),
    .DITHER(din[2]),
    .OUTP  (din[1]),
    .OUTN  (din[0]),
    .TRACK (track),
    .TOPSW (topsw),
    .SHARE (share),
    .CLEAR (clear),
    .CLKC  (clkc),
    .EN    (en),
    .DSH   (dsh),
    .DTH   (dth),
    .DP    (dp),
    .DN    (dn),
    .DOUT  (code),
    .DVALID(dvalid)
  );

  // dout[26:19] TRACK TOPSW SHARE CLEAR CLKC EN DSH DTH, [18:13] DP,
  // [12:7] DN, [6:2] DOUT, [1] DVALID, [0] XSEEN
  assign ctrl_out = {track, topsw, share, clear, clkc, en, dsh, dth, dp, dn, code, dvalid};
  // XSEEN: 1 while any output is X or Z (the XOR of an X bit is X)
  assign dout     = {ctrl_out, ((^ctrl_out) === 1'bx)};

endmodule

`default_nettype wire
