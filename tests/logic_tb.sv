// ============================================================================
// logic_tb.sv: controller around the analog model, self-checking
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module logic_tb;

  localparam real TCK  = 25.0;          // 40 MHz
  localparam real SLOT = TCK / 2.0;
  localparam real A    = 0.5;           // share ratio of the reference loop
  localparam real G    = 2.0;           // residue weight of the reference loop
  localparam int  NREC = 8192;

  logic CLK = 1'b0, RST_N = 1'b0, PD = 1'b0;
  wire  OUTP, OUTN, TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DVALID;
  wire  [5:0] DP, DN;
  wire  [4:0] DOUT;

  lumas_ctrl   u_ctrl (.*);
  lumas_analog u_ana  (.*);             // ideal: no +params file

  always #(SLOT) CLK = ~CLK;            // rising edges at 12.5 + 25 m ns

  // ---- failures -------------------------------------------------------------
  `include "tb_fail.svh"

  // ---- reference loop -------------------------------------------------------
  // y = SAR code of x + g v, thresholds T[c] = c - 16 (saturates at 0, 31)
  function automatic int quant(input real w);
    int y;
    y = 0;
    for (int c = 1; c < 32; c++)
      if (w > c - 16.0) y = c;
    return y;
  endfunction

  // ---- stimulus: input of frame k, set as its track starts ------------------
  int  s_kind = 0;                      // 0 DC, 1 ramp, 2 sine
  real s_x0 = 0.0, s_x1 = 0.0, s_amp = 0.0, s_per = 64.0;
  int  s_k0 = 0, s_n = 1;

  function automatic real stim(input int k);
    real f;
    case (s_kind)
      1: begin
        f = (k - s_k0) / real'(s_n - 1);
        if (f > 1.0) f = 1.0;
        return s_x0 + (s_x1 - s_x0) * f;
      end
      2: return s_x0 + s_amp * $sin(6.283185307179586 * (k - s_k0) / s_per);
      default: return s_x0;
    endcase
  endfunction

  int  nsamp = 0;                       // frames sampled so far
  real x_in = 0.0;

  always @(posedge TOPSW) begin
    x_in = stim(nsamp);
    u_ana.x = x_in;
  end

  // ---- frame records (a frame: its sampling instant, TOPSW's fall) ----------
  real        r_x    [NREC];            // input
  int         r_ref  [NREC];            // reference code
  bit         r_clr  [NREC];            // first frame after a release: v = 0
  realtime    r_ts   [NREC];            // sampling instant
  int         r_ndv  [NREC];            // DVALIDs seen
  logic [4:0] r_code [NREC];            // DOUT at the first DVALID
  realtime    r_tdv  [NREC];            // time of the first DVALID

  real     vref = 0.0;                  // reference integrator
  bit      clr_seen = 1'b1;             // CLEAR high since the last sample
  bit      clr_exp  = 1'b1;             // a release since the last sample
  realtime t_cut = -1.0;                // predicted power-down entry (PD tests)
  int      nframes = 0, ncut = 0;       // frames closed and checked, cut

  always @(posedge CLEAR) clr_seen = 1'b1;
  always @(posedge RST_N or negedge PD) clr_exp = 1'b1;

  // every frame: one DVALID unless power-down cut it, code = reference code
  task automatic close_frame(input int k);
    bit cut;
    cut = (t_cut > r_ts[k]) && (t_cut <= r_ts[k] + 11.0 * SLOT);
    nframes++;
    ncut += cut;
    if (r_ndv[k] != (cut ? 0 : 1))
      fail($sformatf("frame %0d (x %.3f): %0d DVALID, expected %0d%s", k, r_x[k],
                     r_ndv[k], cut ? 0 : 1, pick(cut, " (cut by power-down)", "")));
    else if (!cut && r_code[k] !== r_ref[k][4:0])
      fail($sformatf("frame %0d (x %.3f%s): code %0d, reference %0d", k, r_x[k],
                     pick(r_clr[k], ", cleared", ""), r_code[k], r_ref[k]));
  endtask

  always @(negedge TOPSW) begin : sample
    int  k;
    real vu;
    k = nsamp;
    if (k > 0) close_frame(k - 1);
    if (k >= NREC) $fatal(1, "logic_tb: more than %0d frames", NREC);
    if (clr_seen != clr_exp)
      fail($sformatf("frame %0d: CLEAR %0s since the last sample, expected %0s", k,
                     pick(clr_seen, "high", "low"), pick(clr_exp, "high (first frame)", "low")));
    vu = clr_exp ? 0.0 : vref;
    r_x[k]    = x_in;
    r_clr[k]  = clr_exp;
    r_ts[k]   = $realtime;
    r_ndv[k]  = 0;
    r_code[k] = 5'bx;
    r_ref[k]  = quant(x_in + G * vu);
    vref      = (1.0 - A) * vu + A * (x_in - (r_ref[k] - 15.5));
    clr_seen  = CLEAR;
    clr_exp   = 1'b0;
    nsamp     = k + 1;
  end

  // DOUT read 1 ns after DVALID rises; it must hold while DVALID is high
  always @(posedge DVALID) begin : result
    int k;
    k = nsamp - 1;
    #1.0;
    if (k < 0) fail("DVALID before any sample");
    else begin
      if (r_ndv[k] == 0) begin
        r_code[k] = DOUT;
        r_tdv[k]  = $realtime - 1.0;
      end
      r_ndv[k]++;
    end
  end

  always @(negedge DVALID)
    if (nsamp > 0 && DOUT !== r_code[nsamp - 1])
      fail($sformatf("DOUT changed to %b while DVALID was high", DOUT));

  // ---- sequence helpers -----------------------------------------------------
  // start a segment at the next frame; returns its first frame
  task automatic seg_dc(input real x, input int n, output int k0);
    @(negedge TOPSW) #1.0;
    k0 = nsamp;
    s_kind = 0; s_x0 = x; s_k0 = k0;
    repeat (n) @(negedge TOPSW);
  endtask

  task automatic pd_state(input string where);
    if ({TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DVALID} !== 8'b0101_0100)
      fail($sformatf("%s: controls %b, power-down state 01010100 (TRACK TOPSW SHARE CLEAR CLKC EN DSH DVALID)",
                     where, {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DVALID}));
    if (DP !== 6'b0_10000 || DN !== 6'b1_01111)
      fail($sformatf("%s: plates DP %b DN %b, mid-scale code 010000 / 101111", where, DP, DN));
  endtask

  // PD raised at t_pd: the third rising edge after it enters power-down
  function automatic realtime pd_entry(input realtime t_pd);
    return TCK * ($floor((t_pd - SLOT) / TCK) + 3.0) + SLOT;
  endfunction

  // ---- sequence -------------------------------------------------------------
  realtime worst_wake = 0.0;
  int      worst_rec = 0;

  initial begin : run
    int      k0, kpd, kov, last_bad;
    realtime t0, t_pd, t_rel, t_clr;
    real     xw, p;
    string   what;

    #1.0;
    if (u_ana.a != A || u_ana.g != G)
      fail($sformatf("model a %.4f g %.4f, reference loop a %.4f g %.4f", u_ana.a, u_ana.g, A, G));

    // reset from t = 0, released between edges
    #(60.0 - $realtime) RST_N = 1'b1;

    // 1. DC at codes 8.3, 23.7, 0, 31 and mid-scale (x = code - 15.5)
    seg_dc( 8.3 - 15.5, 64, k0);
    seg_dc(23.7 - 15.5, 64, k0);
    seg_dc( 0.0 - 15.5, 64, k0);
    seg_dc(31.0 - 15.5, 64, k0);
    seg_dc(15.5 - 15.5, 64, k0);

    // slow ramp over the full scale, -16 to +16 LSB in 1024 frames
    @(negedge TOPSW) #1.0;
    s_kind = 1; s_x0 = -16.0; s_x1 = 16.0; s_k0 = nsamp; s_n = 1024;
    repeat (1024) @(negedge TOPSW);

    // sine, 15 LSB amplitude, 1024 frames in 13 periods
    @(negedge TOPSW) #1.0;
    s_kind = 2; s_x0 = 0.0; s_amp = 15.0; s_k0 = nsamp; s_per = 1024.0 / 13.0;
    repeat (1024) @(negedge TOPSW);

    // 2. power-down entry 3 ns into each slot (sine continues)
    for (int s = 0; s < 16; s++) begin
      @(posedge TRACK);
      t0 = $realtime;
      #(s * SLOT + 3.0) PD = 1'b1;
      t_pd  = $realtime;
      t_cut = pd_entry(t_pd);
      #(t_cut + SLOT + 1.0 - $realtime);
      for (int i = 0; i < 20; i++) begin
        pd_state($sformatf("PD in slot %0d, %0d slots after entry", s, i));
        #(SLOT);
      end
      @(posedge CLK) #(0.5 + s * 1.5);
      PD = 1'b0;
      repeat (4) @(negedge TOPSW);
    end

    // 3. wake from a preloaded integrator, code 8.3, two release phases
    for (int c = 0; c < 4; c++) begin
      p  = (c % 2 == 0) ? 1.5 : -1.5;
      xw = 8.3 - 15.5;
      seg_dc(xw, 4, k0);
      if (quant(xw + G * p) == quant(xw))
        fail("wake test: the preload would not move the code");
      @(posedge DVALID) #(SLOT + 1.0);  // s15, after the share
      u_ana.v = p;                      // integrator preloaded before PD entry
      vref    = p;
      PD      = 1'b1;
      t_cut   = pd_entry($realtime);
      repeat (12) @(posedge CLK);
      kpd = nsamp;
      if (c < 2) #3.0;                  // 3 ns after a rising edge
      else       #15.5;                 // 3 ns after a falling edge
      what  = $sformatf("wake %0d (preload %.1f, release %0s)", c, p, pick(c < 2, "after rise", "after fall"));
      PD    = 1'b0;
      t_rel = $realtime;
      if (CLEAR !== 1'b1) fail({what, ": CLEAR low at release"});
      t_clr = -1.0;
      fork : clr_watch
        @(negedge CLEAR) t_clr = $realtime;
      join_none
      fork : wait_dv
        @(posedge DVALID);
        #(16.0 * TCK + 1.0);
      join_any
      disable wait_dv;
      disable clr_watch;
      #1.5;
      if (nsamp <= kpd || r_ndv[kpd] == 0)
        fail({what, ": no valid code within 16 cycles of release"});
      else begin
        if (r_tdv[kpd] - t_rel > 16.0 * TCK)
          fail($sformatf("%s: first code %.2f cycles after release (at most 16)", what, (r_tdv[kpd] - t_rel) / TCK));
        if (r_tdv[kpd] - t_rel > worst_wake) worst_wake = r_tdv[kpd] - t_rel;
        if (t_clr >= 0.0 && t_clr < r_ts[kpd])
          fail({what, ": CLEAR fell before the first sampling instant"});
        if (r_code[kpd] !== quant(xw))
          fail($sformatf("%s: first code %0d, plain SAR code %0d", what, r_code[kpd], quant(xw)));
      end
      repeat (3) @(negedge TOPSW);
    end

    // 4. over-range: 8 frames beyond full scale, then 8 back in range
    for (int c = 0; c < 4; c++) begin
      real xo, xb;
      xo = (c == 0) ? 16.5 : (c == 1) ? 20.0 : (c == 2) ? -16.5 : -20.0;
      xb = (xo > 0.0) ? 10.0 : -10.0;
      seg_dc(xo, 8, kov);
      seg_dc(xb, 8, k0);
      #1.0;
      for (int k = kov; k < k0; k++)
        if (r_code[k] !== (xo > 0.0 ? 5'd31 : 5'd0))
          fail($sformatf("over-range x %.1f, frame %0d: code %0d", xo, k, r_code[k]));
      last_bad = -1;
      for (int k = k0; k < k0 + 7; k++)   // the last frame of the segment is still open
        if (r_code[k] !== r_ref[k][4:0]) last_bad = k - k0;
      if (last_bad + 1 > worst_rec) worst_rec = last_bad + 1;
      if (last_bad + 1 > 2)
        fail($sformatf("over-range x %.1f: %0d conversions to the reference after return (at most 2)", xo, last_bad + 1));
    end

    @(negedge TOPSW);
    #(12.0 * SLOT);
    close_frame(nsamp - 1);             // last frame, past its DVALID
    $display("INFO: %0d frames checked (%0d cut by power-down), first code after wake within %.2f cycles, over-range recovery %0d conversions",
             nframes, ncut, worst_wake / TCK, worst_rec);
    $display("failures = %0d", nfail);
    $finish(0);
  end

  initial begin : watchdog
    #2000000;
    fail("watchdog: sequence did not finish in 2 ms");
    $display("failures = %0d", nfail);
    $finish(0);
  end

endmodule

`default_nettype wire
