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
  localparam real DS   = 0.5;           // dither plates' step DTH 0 -> 1, LSB
  localparam int  NREC = 16384;
  localparam int  NBIT = 8192;          // reference dither bits

  logic CLK = 1'b0, RST_N = 1'b0, PD = 1'b0, NS = 1'b1, DITHER = 1'b0;
  wire  OUTP, OUTN, TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID;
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

  // ---- reference dither bits ------------------------------------------------
  // The output bits of x^23 + x^18 + 1 from the seed, by their own recurrence
  // b[n+23] = b[n+5] ^ b[n], b[0..22] the seed from its top bit: not the
  // controller's shift register. u[n] of the j-th dithered frame since reset
  // is b[j]; a frame that takes no bit (DITHER = 0, the first after wake)
  // has u = 0 and leaves j.
  localparam logic [22:0] SEED = 23'h4C_3A95;
  bit b [NBIT];
  int jb = 0;                           // next reference bit
  initial begin
    for (int i = 0; i < 23; i++) b[i] = SEED[22 - i];
    for (int i = 0; i + 23 < NBIT; i++) b[i + 23] = b[i + 5] ^ b[i];
  end

  // ---- mode in force: the pins at the last release --------------------------
  bit m_ns = 1'b1, m_dith = 1'b0;       // RST_N's defaults until the first release
  bit rel_seen = 1'b1;                  // a release since the last frame started
  always @(posedge RST_N or negedge PD) begin
    m_ns = NS;
    m_dith = DITHER;
    rel_seen = 1'b1;
  end
  always @(negedge RST_N) begin
    jb = 0;                             // the LFSR's seed
    m_ns = 1'b1;
    m_dith = 1'b0;
  end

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
  real        r_d    [NREC];            // dither in its decisions, LSB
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

  // NS = 0: SHARE never high, CLEAR never low
  always @(posedge SHARE) if (!m_ns) fail("SHARE rose with NS = 0");
  always @(negedge CLEAR) if (!m_ns) fail("CLEAR fell with NS = 0");

  // ---- reference dither plates: u of each frame, drawn as its track starts --
  int  nbits = 0, nfirst_dith = 0;      // u[n] compared on DTH; undithered first frames
  bit  u_hold = 1'b0;                   // DTH through s0: u[n-2], or 0 after wake
  bit  u_prev = 1'b0, u_cur = 1'b0;     // u[n-1], u[n]
  bit  f_dith = 1'b0;                   // this frame takes a bit

  always @(posedge TRACK) begin
    u_hold   = rel_seen ? 1'b0 : u_prev;
    u_prev   = rel_seen ? 1'b0 : u_cur;
    f_dith   = m_dith && !rel_seen;
    nfirst_dith += (m_dith && rel_seen);
    if (f_dith && jb >= NBIT) $fatal(1, "logic_tb: more than %0d dithered frames", NBIT);
    u_cur    = f_dith ? b[jb] : 1'b0;
    jb      += f_dith;
    rel_seen = 1'b0;
  end

  // ---- dither plates on the controller's DTH --------------------------------
  // Slot of the frame (0 from TRACK's rise), counted on every CLK edge. Mid-
  // slot: u[n-2] (or 0) at s0, u[n-1] at s1, s2 and s13 to s15, u[n] at s3 to
  // s12; 0 in power-down (TOPSW high, TRACK low) from its first falling edge.
  // DTH moves only on a falling edge that starts s1, s3 or s13, or to 0 on
  // the first falling edge of power-down.
  int      slot = 99;
  bit      pd_prev = 1'b1;              // power-down state at the last mid-slot
  realtime t_neg = -1.0;
  always @(negedge CLK) t_neg = $realtime;

  always @(CLK) begin : dth_mid
    bit  pds, want;
    #0.5;
    if (TRACK && slot >= 2) slot = 0;   // TRACK is high in s0 to s2
    else slot++;
    #(SLOT / 2.0 - 0.5);
    pds = TOPSW && !TRACK;
    if (pds) begin
      if (pd_prev && DTH !== 1'b0) fail($sformatf("DTH %b in power-down", DTH));
    end else if (RST_N && slot < 16) begin
      want = (slot == 0) ? u_hold : (slot >= 3 && slot <= 12) ? u_cur : u_prev;
      if (DTH !== want)
        fail($sformatf("DTH %b in s%0d, reference %b (u[n-1] %b, u[n] %b, %0s)", DTH, slot,
                       want, u_prev, u_cur, pick(f_dith, "dithered", "undithered")));
      else if (slot == 3 && f_dith) nbits++;
    end else if (RST_N)
      fail($sformatf("slot %0d of a frame outside power-down", slot));
    pd_prev = pds;
  end

  always @(DTH) begin : dth_edge
    int s;
    s = slot + 1;                       // the slot that this edge starts
    if (RST_N && $realtime > 0.0) begin
      if ($realtime != t_neg)
        fail($sformatf("DTH moved to %b off a falling CLK edge", DTH));
      else if (!(TOPSW && !TRACK) && s != 1 && s != 3 && s != 13)
        fail($sformatf("DTH moved to %b at the start of s%0d (s1, s3 or s13 only)", DTH, s));
      else if ((TOPSW && !TRACK) && DTH !== 1'b0)
        fail($sformatf("DTH moved to %b in power-down", DTH));
    end
  end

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
      fail($sformatf("frame %0d (x %.3f%s, d %.2f): code %0d, reference %0d", k, r_x[k],
                     pick(r_clr[k], ", cleared", ""), r_d[k], r_code[k], r_ref[k]));
  endtask

  always @(negedge TOPSW) begin : sample
    int  k;
    real vu;
    k = nsamp;
    if (k > 0) close_frame(k - 1);
    if (k >= NREC) $fatal(1, "logic_tb: more than %0d frames", NREC);
    if (clr_seen != (clr_exp || !m_ns))
      fail($sformatf("frame %0d: CLEAR %0s since the last sample, expected %0s", k,
                     pick(clr_seen, "high", "low"),
                     pick(clr_exp, "high (first frame)", pick(!m_ns, "high (NS = 0)", "low"))));
    vu = (clr_exp || !m_ns) ? 0.0 : vref;
    r_x[k]    = x_in;
    r_clr[k]  = clr_exp || !m_ns;
    r_ts[k]   = $realtime;
    r_ndv[k]  = 0;
    r_code[k] = 5'bx;
    r_d[k]    = DS * (real'(u_prev) - real'(u_cur));   // y = Q(x + g v + d)
    r_ref[k]  = quant(x_in + G * vu + r_d[k]);
    // the residue is undithered; NS = 0 shares nothing
    vref      = m_ns ? (1.0 - A) * vu + A * (x_in - (r_ref[k] - 15.5)) : 0.0;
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
    if ({TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID} !== 9'b0101_0100_0)
      fail($sformatf("%s: controls %b, power-down state 010101000 (TRACK TOPSW SHARE CLEAR CLKC EN DSH DTH DVALID)",
                     where, {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID}));
    if (DP !== 6'b0_10000 || DN !== 6'b1_01111)
      fail($sformatf("%s: plates DP %b DN %b, mid-scale code 010000 / 101111", where, DP, DN));
  endtask

  // PD raised at t_pd: the third rising edge after it enters power-down
  function automatic realtime pd_entry(input realtime t_pd);
    return TCK * ($floor((t_pd - SLOT) / TCK) + 3.0) + SLOT;
  endfunction

  // sine segment from the next frame: amplitude amp about x0, per frames
  task automatic seg_sine(input real x0, input real amp, input real per, input int n);
    @(negedge TOPSW) #1.0;
    s_kind = 2; s_x0 = x0; s_amp = amp; s_k0 = nsamp; s_per = per;
    repeat (n) @(negedge TOPSW);
  endtask

  // PD raised 3 ns into slot s of a frame, the mode pins set while powered
  // down, released 5 ns after a rising edge
  task automatic power_cycle(input int s, input bit ns, input bit dith);
    @(posedge TRACK) #(s * SLOT + 3.0) PD = 1'b1;
    t_cut = pd_entry($realtime);
    repeat (6) @(posedge CLK);
    #1.0 pd_state($sformatf("power-down from slot %0d", s));
    {NS, DITHER} = {ns, dith};
    repeat (4) @(posedge CLK);
    #5.0 PD = 1'b0;
  endtask

  // ---- sequence -------------------------------------------------------------
  realtime worst_wake = 0.0;
  int      worst_rec = 0;

  initial begin : run
    int      k0, kpd, kov, last_bad;
    realtime t0, t_pd, t_rel, t_clr;
    real     xw, p;
    string   what;

    #1.0;
    if (u_ana.a != A || u_ana.g != G || u_ana.dth != DS)
      fail($sformatf("model a %.4f g %.4f dth %.4f, reference loop a %.4f g %.4f dth %.4f",
                     u_ana.a, u_ana.g, u_ana.dth, A, G, DS));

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

    // 3. wake from a preloaded integrator, code 8.3, two release phases; the
    // last four with DITHER = 1 (set while powered down), whose first code
    // must still be the plain SAR code (review M1): the bursts before them
    // run dithered from wake 4 on
    for (int c = 0; c < 8; c++) begin
      p  = (c % 2 == 0) ? 1.5 : -1.5;
      xw = ((c / 2) % 2 == 0) ? 8.3 - 15.5 : 7.7 - 15.5;
      seg_dc(xw, 4, k0);
      if (quant(xw + G * p) == quant(xw))
        fail("wake test: the preload would not move the code");
      @(posedge DVALID) #(SLOT + 1.0);  // s15, after the share
      u_ana.v = p;                      // integrator preloaded before PD entry
      vref    = p;
      PD      = 1'b1;
      t_cut   = pd_entry($realtime);
      repeat (6) @(posedge CLK);
      DITHER = (c >= 4);
      repeat (6) @(posedge CLK);
      kpd = nsamp;
      if (c % 4 < 2) #3.0;              // 3 ns after a rising edge
      else           #15.5;             // 3 ns after a falling edge
      what  = $sformatf("wake %0d (preload %.1f, release %0s, DITHER %b)", c, p,
                        pick(c % 4 < 2, "after rise", "after fall"), DITHER);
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

    // 4. over-range: 8 frames beyond full scale, then 8 back in range, in the
    // specified mode again
    power_cycle(9, 1'b1, 1'b0);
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

    // 5. mode pins. Changed while running, at four phases of a frame: the
    // specified mode holds until the next wake (the reference keeps it)
    for (int c = 0; c < 4; c++) begin
      @(posedge TRACK) #((c * 5) * SLOT + 3.0) {NS, DITHER} = 2'(c ^ 2'b01);
      seg_sine(0.0, 12.0, 37.0, 6);
    end
    // NS = 0, DITHER = 0: the plain SAR codes of a full-scale ramp
    power_cycle(0, 1'b0, 1'b0);
    @(negedge TOPSW) #1.0;
    s_kind = 1; s_x0 = -16.0; s_x1 = 16.0; s_k0 = nsamp; s_n = 512;
    repeat (512) @(negedge TOPSW);
    // NS = 0, DITHER = 1: plain SAR decisions with the dither
    power_cycle(4, 1'b0, 1'b1);
    seg_sine(0.0, 15.0, 256.0 / 7.0, 256);
    // NS = 1, DITHER = 1: over 2^12 dithered frames in four bursts, cut at
    // four phases, a burst with DITHER = 0 between the second and third (the
    // LFSR holds), a RST_N pulse while powered down before the last (the
    // LFSR restarts from its seed)
    for (int c = 0; c < 4; c++) begin
      power_cycle(3 * c + 1, 1'b1, 1'b1);
      seg_sine(0.0, 15.5, 1100.0 / 9.0, 1100);
      if (c == 1) begin
        power_cycle(14, 1'b1, 1'b0);
        seg_sine(2.0, 8.0, 50.0, 100);
      end
    end
    @(posedge TRACK) #(7.0 * SLOT + 3.0) PD = 1'b1;
    t_cut = pd_entry($realtime);
    repeat (6) @(posedge CLK);
    #2.0 RST_N = 1'b0;
    repeat (2) @(posedge CLK);
    #2.0 RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    #5.0 PD = 1'b0;
    seg_sine(0.0, 15.5, 31.0, 200);

    @(negedge TOPSW);
    #(12.0 * SLOT);
    close_frame(nsamp - 1);             // last frame, past its DVALID
    if (nbits < 4096)
      fail($sformatf("%0d dither bits compared with the reference, at least 4096", nbits));
    if (nfirst_dith < 8)
      fail($sformatf("%0d undithered first frames with DITHER = 1, at least 8", nfirst_dith));
    $display("INFO: %0d frames checked (%0d cut by power-down), first code after wake within %.2f cycles, over-range recovery %0d conversions",
             nframes, ncut, worst_wake / TCK, worst_rec);
    $display("INFO: %0d dither bits equal to the reference's (%0d since the last reset), %0d first frames with DITHER = 1 undithered",
             nbits, jb, nfirst_dith);
    $display("failures = %0d", nfail);
    $finish(0);
  end

  initial begin : watchdog
    #5000000;
    fail("watchdog: sequence did not finish in 5 ms");
    $display("failures = %0d", nfail);
    $finish(0);
  end

endmodule

`default_nettype wire
