// ============================================================================
// lumas_cosim.sv: controller wrapper for ngspice d_cosim
// ============================================================================
// d_cosim maps an instance's first node to the vector's top bit
// (benches/ctrl_cosim.inc lists the nodes in this order).

`timescale 1ns / 1ps
`default_nettype none

module lumas_cosim (
  input  wire [4:0]  din,           // CLK RST_N PD OUTP OUTN
  output wire [25:0] dout
);

  wire        track, topsw, share, clear, clkc, en, dsh, dvalid;
  wire [5:0]  dp, dn;
  wire [4:0]  code;
  wire [24:0] ctrl_out;

  lumas_ctrl u_ctrl (
    .CLK   (din[4]),
    .RST_N (din[3]),
    .PD    (din[2]),
    .OUTP  (din[1]),
    .OUTN  (din[0]),
    .TRACK (track),
    .TOPSW (topsw),
    .SHARE (share),
    .CLEAR (clear),
    .CLKC  (clkc),
    .EN    (en),
    .DSH   (dsh),
    .DP    (dp),
    .DN    (dn),
    .DOUT  (code),
    .DVALID(dvalid)
  );

  // dout[25:19] TRACK TOPSW SHARE CLEAR CLKC EN DSH, [18:13] DP, [12:7] DN,
  // [6:2] DOUT, [1] DVALID, [0] XSEEN
  assign ctrl_out = {track, topsw, share, clear, clkc, en, dsh, dp, dn, code, dvalid};
  // XSEEN: 1 while any output is X or Z (the XOR of an X bit is X)
  assign dout     = {ctrl_out, ((^ctrl_out) === 1'bx)};

endmodule

`default_nettype wire
