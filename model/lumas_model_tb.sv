// ============================================================================
// lumas_model_tb.sv: controller RTL around the analog model
// ============================================================================
// +params=FILE  the model's parameters (model/lumas_analog.sv)
// +n=N          conversions written after +skip=S
// +x0=X         DC input, LSB (x = code - 15.5)
// +amp=A +cyc=C sine of amplitude A LSB, C cycles in 65536 conversions
// +xfile=FILE   inputs in LSB, one a frame (in place of x0, amp, cyc)
// +out=FILE     one code a line
// +ns=0|1 +dither=0|1  the mode pins (default 1, 0: the specified mode)
// +pd_on=T +pd_off=T    one power-down span, PD high from T to T ns (both
//               or neither; RST_N is released at 40 ns)
// +force=FILE, +trace=FILE  read by the model (model/lumas_analog.sv)

`timescale 1ns / 1ps
`default_nettype none

module lumas_model_tb;

  logic CLK = 1'b0, RST_N = 1'b0, PD = 1'b0, NS = 1'b1, DITHER = 1'b0;
  wire  OUTP, OUTN, TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID;
  wire  [5:0] DP, DN;
  wire  [4:0] DOUT;

  lumas_ctrl   u_ctrl (.*);
  lumas_analog u_ana  (.*);

  always #12.5 CLK = ~CLK;              // 40 MHz

  integer n = 1024, skip = 0, fd, fx = 0, frame = 0, got = 0, pin;
  real    x0 = 0.0, amp = 0.0, cyc = 0.0, xf, pd_on = -1.0, pd_off = -1.0;
  string  out = "codes.txt", xfile;

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("x0=%f", x0));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("cyc=%f", cyc));
    void'($value$plusargs("out=%s", out));
    if ($value$plusargs("ns=%d", pin))     NS = (pin != 0);
    if ($value$plusargs("dither=%d", pin)) DITHER = (pin != 0);
    void'($value$plusargs("pd_on=%f", pd_on));
    void'($value$plusargs("pd_off=%f", pd_off));
    if ((pd_on >= 0.0) != (pd_off >= 0.0) || (pd_on >= 0.0 && !(pd_off > pd_on && pd_on > 40.0)))
      $fatal(1, "lumas_model_tb: +pd_on and +pd_off need 40 < pd_on < pd_off (ns)");
    if ($value$plusargs("xfile=%s", xfile)) begin
      fx = $fopen(xfile, "r");
      if (fx == 0) $fatal(1, "lumas_model_tb: cannot open %s", xfile);
    end
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "lumas_model_tb: cannot open %s", out);
    // both delays are over 0 (checked above)
    /* verilator lint_off ZERODLY */
    if (pd_on >= 0.0) fork
      begin
        #(pd_on) PD = 1'b1;
        #(pd_off - pd_on) PD = 1'b0;
      end
    join_none
    /* verilator lint_on ZERODLY */
    #40 RST_N = 1'b1;
  end

  // the input of frame `frame`, set as its track starts
  always @(posedge TOPSW)
    if (fx != 0) begin
      if ($fscanf(fx, "%f", xf) != 1) $fatal(1, "lumas_model_tb: %s ends at frame %0d", xfile, frame);
      u_ana.x = xf;
    end else
      u_ana.x = x0 + amp * $sin(6.283185307179586 * cyc * frame / 65536.0);
  always @(negedge TOPSW) frame = frame + 1;

  always @(posedge DVALID) begin
    if (got >= skip) $fdisplay(fd, "%0d", DOUT);
    got = got + 1;
    if (got == skip + n) begin
      $fclose(fd);
      $finish;
    end
  end

endmodule

`default_nettype wire
