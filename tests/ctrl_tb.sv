// ============================================================================
// ctrl_tb.sv: controller alone, frame table and SAR search
// ============================================================================
// make rtl-test; last line 'N passed, M failed'.

`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

  localparam real TCK  = 25.0;        // 40 MHz
  localparam real SLOT = TCK / 2.0;

  logic CLK = 1'b0, RST_N = 1'b1, PD = 1'b0, OUTP = 1'b0, OUTN = 1'b0;
  logic NS = 1'b1, DITHER = 1'b0;     // mode pins: the specified mode first
  wire  TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DVALID;
  wire  [5:0] DP, DN;
  wire  [4:0] DOUT;

  lumas_ctrl dut (.*);

  always #(SLOT) CLK = ~CLK;          // rising edges at 12.5 + 25 k ns

  // ---- bookkeeping --------------------------------------------------------
  int npass = 0, nfail = 0;

  task automatic chk(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      if (nfail <= 30) $display("FAIL @%0.2f ns: %s", $realtime, what);
    end
  endtask

  // ---- behavioural comparator ---------------------------------------------
  // Decides 0.5 ns after CLKC rises: OUTN = 1 when the input code kin is at
  // or above the trial code on the P plates (that bit is kept). Resets both
  // outputs low 0.3 ns after CLKC falls, i.e. after the falling CLK edge that
  // captures the decision. undecided = 1 leaves both outputs low; both_hi =
  // 1 drives both high (an invalid state, which must read 0 as well).
  logic [4:0] kin = 5'd0;
  bit         undecided = 1'b0, both_hi = 1'b0;

  always @(posedge CLKC) begin
    #0.5;
    if (both_hi) begin
      OUTN = 1'b1;
      OUTP = 1'b1;
    end else if (!undecided) begin
      OUTN = (kin >= DP[4:0]);
      OUTP = !(kin >= DP[4:0]);
    end
  end

  always @(negedge CLKC) begin
    #0.3;
    OUTN = 1'b0;
    OUTP = 1'b0;
  end

  // ---- output monitor: X, change times, glitches --------------------------
  wire [25:0] outs = {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DP, DN, DOUT, DVALID};
  logic [25:0] outs_prev;
  realtime     last_chg [26];
  bit          armed = 1'b0;          // set once reset has been asserted
  int          n_x = 0, n_offedge = 0, n_glitch = 0;
  realtime     t_rst_edge = -1.0;

  always @(negedge RST_N) t_rst_edge = $realtime;

  initial for (int i = 0; i < 26; i++) last_chg[i] = -1.0;

  always @(outs) begin
    if (armed) begin
      real ph;
      ph = $realtime / SLOT;
      for (int i = 0; i < 26; i++)
        if (outs[i] !== outs_prev[i]) begin
          if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n_x++;
          // a change must sit on a CLK edge, or be the reset's own action
          if ((ph - $floor(ph)) > 1e-6 && $realtime != t_rst_edge) n_offedge++;
          if (last_chg[i] == $realtime) n_glitch++;
          last_chg[i] = $realtime;
        end
    end
    outs_prev = outs;
  end

  realtime worst_wake = 0.0;
  realtime t_first_dv = -1.0;
  realtime t_dvalid = -1.0;
  int      n_dvalid = 0;
  always @(posedge DVALID) begin
    t_dvalid = $realtime;
    n_dvalid++;
  end

  // ---- expected values ----------------------------------------------------
  // SAR code on the P plates in slot s (s >= 3) when the comparator answers
  // for code k: the bits decided so far, plus the bit now under test.
  function automatic logic [4:0] sar_exp(input int s, input logic [4:0] k);
    int d;
    logic [4:0] keep;
    d = (s - 3) / 2;
    if (d > 5) d = 5;
    keep = 5'b11111 << (5 - d);
    return (k & keep) | ((d < 5) ? (5'b10000 >> d) : 5'b00000);
  endfunction

  task automatic chk_pd_state(input string where);
    chk({TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DVALID} === 8'b0101_0100,
        {where, ": power-down control levels"});
    chk(DP === 6'b0_10000 && DN === 6'b1_01111, {where, ": power-down plates at the mid-scale code"});
    chk(DTH === 1'b0, {where, ": dither plates driven at DTH = 0"});
  endtask

  // Mode in force: the pins as they were at the last release (check_wake).
  // The dither plates: u0 = DTH held from s13 of the last frame (u[n-2]),
  // u1 = u[n-1] (DTH at s3 of the last frame, 0 after a wake).
  bit   ns_m = 1'b1, dith_m = 1'b0;
  logic u0 = 1'b0, u1 = 1'b0;
  int   n_dith = 0, n_ones = 0;       // dithered frames, frames with u[n] = 1

  // Checks one frame, from the next rising TRACK to the middle of its s15.
  // k: code the comparator answers for; und: undecided comparator;
  // first: the first frame after wake (CLEAR held through the track).
  // DTH: u[n-2] at s0, u[n-1] at s1..s2 and s13..s15, u[n] at s3..s12; every
  // u 0 with DITHER = 0 and in the first frame after wake.
  task automatic check_frame(input logic [4:0] k, input bit und, input bit first);
    realtime t0;
    logic [4:0] kk, c;
    logic   un;
    string  ss;
    kin = k;
    undecided = und;
    kk = und ? 5'd0 : k;
    @(posedge TRACK);
    t0 = $realtime;
    chk(CLK === 1'b1, "s0 starts on a rising CLK edge");
    for (int s = 0; s < 16; s++) begin
      #(SLOT / 2.0);
      ss = $sformatf("slot %0d (k=%0d und=%0b first=%0b)", s, k, und, first);
      chk(TRACK === (s <= 2),                        {ss, " TRACK"});
      chk(TOPSW === (s <= 2),                        {ss, " TOPSW"});
      chk(CLEAR === ((first && s <= 2) || !ns_m),    {ss, " CLEAR"});
      chk(EN    === (s >= 3),                        {ss, " EN"});
      chk(CLKC  === (s >= 4 && s <= 12 && s % 2 == 0), {ss, " CLKC"});
      chk(DSH   === (s >= 13),                       {ss, " DSH"});
      chk(SHARE === (ns_m && s == 14),               {ss, " SHARE"});
      chk(DVALID === (s >= 14),                      {ss, " DVALID"});
      if (s == 3) begin
        un = DTH;
        if (!dith_m || first) chk(un === 1'b0, {ss, " DTH 0 (no dither in this frame)"});
        else begin
          n_dith++;
          n_ones += (un === 1'b1);
        end
      end
      if (s == 0)      chk(DTH === u0, $sformatf("%s DTH=%b, u[n-2] %b", ss, DTH, u0));
      else if (s < 3 || s >= 13)
                       chk(DTH === u1, $sformatf("%s DTH=%b, u[n-1] %b", ss, DTH, u1));
      else             chk(DTH === un, $sformatf("%s DTH=%b, u[n] %b (at s3)", ss, DTH, un));
      if (s >= 3) begin
        c = sar_exp(s, kk);
        chk(DP === {1'b0, c},  $sformatf("%s DP=%b expected %b", ss, DP, {1'b0, c}));
        chk(DN === {1'b1, ~c}, $sformatf("%s DN=%b expected %b", ss, DN, {1'b1, ~c}));
      end
      if (s >= 14)
        chk(DOUT === kk, $sformatf("%s DOUT=%0d expected %0d", ss, DOUT, kk));
      if (s < 15) #(SLOT / 2.0);
    end
    u0 = u1;
    u1 = un;
  endtask

  // Wakes from power-down (PD or RST_N released by the caller at t_rel) and
  // checks CLEAR held from release through s2 of the first frame, CLEAR and
  // TOPSW falling together at s3, the first two frames, and the time to the
  // first DVALID.
  // The mode pins in force are those at the release.
  task automatic check_wake(input realtime t_rel, input string how);
    realtime t_clr_fall, t_top_fall;
    n_dvalid = 0;
    ns_m   = NS;
    dith_m = DITHER;
    u0 = 1'b0;                        // power-down state
    u1 = 1'b0;
    if (ns_m) begin
      fork
        check_frame(5'd21, 1'b0, 1'b1);
        begin
          // CLEAR must stay high until s3 of the first frame
          @(negedge CLEAR) t_clr_fall = $realtime;
        end
        begin
          @(posedge TRACK);
          @(negedge TOPSW) t_top_fall = $realtime;
        end
      join
      chk(t_clr_fall == t_top_fall, {how, ": CLEAR falls with TOPSW at s3 of the first frame"});
    end else
      check_frame(5'd21, 1'b0, 1'b1);  // CLEAR high in every slot (NS = 0)
    chk(n_dvalid == 1 && t_dvalid > t_rel, {how, ": one DVALID in the first frame"});
    chk(t_dvalid - t_rel <= 10.0 * TCK,
        $sformatf("%s: first DVALID %0.2f ns = %0.2f cycles after release (<= 10)",
                  how, t_dvalid - t_rel, (t_dvalid - t_rel) / TCK));
    if (t_dvalid - t_rel > worst_wake) worst_wake = t_dvalid - t_rel;
    t_first_dv = t_dvalid;
    check_frame(5'd10, 1'b0, 1'b0);   // later frames: CLEAR = 0
  endtask

  // ---- sequence -----------------------------------------------------------
  initial begin
    realtime t_rel, t_pd, t0, p3;
    int exp_dv;

    // Reset asserted between clock edges: the power-down state at once.
    #3.0 RST_N = 1'b0;
    armed = 1'b1;
    #1.0 chk_pd_state("RST_N low, before any clock edge");
    chk(^outs !== 1'bx, "no X on any output after reset");
    repeat (2) @(posedge CLK);        // rising edges at 12.5 and 37.5 ns
    #1.0 chk_pd_state("RST_N low, clock running");

    // Release RST_N at 60 ns with PD = 0: wakes like a PD release.
    #(60.0 - $realtime) RST_N = 1'b1;
    t_rel = $realtime;
    check_wake(t_rel, "RST_N release");
    $display("INFO: RST_N released at %0.2f ns, first DVALID at %0.2f ns (%0.2f cycles)",
             t_rel, t_first_dv, (t_first_dv - t_rel) / TCK);

    // SAR search: every code, then an undecided comparator and one with
    // both outputs high (each bit reads 0).
    for (int k = 0; k < 32; k++) check_frame(k[4:0], 1'b0, 1'b0);
    check_frame(5'd31, 1'b1, 1'b0);
    check_frame(5'd0, 1'b1, 1'b0);
    both_hi = 1'b1;                   // OUTN & ~OUTP: both high reads 0
    check_frame(5'd31, 1'b1, 1'b0);
    both_hi = 1'b0;

    // PD asserted 3 ns into each slot of a running frame, then released at a
    // varying phase of the clock.
    for (int a = 0; a < 16; a++) begin
      @(posedge TRACK);
      t0 = $realtime;
      #(a * SLOT + 3.0) PD = 1'b1;
      t_pd = $realtime;
      n_dvalid = 0;
      // third rising edge after PD: the first that sees pd_sync = 1
      p3 = t0 + TCK * ($floor((t_pd - t0) / TCK) + 3.0);
      // DVALID rises at s14 (t0 + 14 slots): counted if after PD, and given
      // only if s14 comes before the frame is ended at p3
      exp_dv = (t_pd < t0 + 14.0 * SLOT && t0 + 14.0 * SLOT < p3) ? 1 : 0;
      #(p3 - $realtime + SLOT + 1.0);            // past the following falling edge
      for (int i = 0; i < 20; i++) begin
        chk_pd_state($sformatf("PD raised in slot %0d, +%0d slots", a, i));
        #(SLOT);
      end
      chk(n_dvalid == exp_dv,
          $sformatf("PD raised in slot %0d: %0d DVALID, expected %0d (cut frame gives none)",
                    a, n_dvalid, exp_dv));
      // release at 0.5 .. 24.5 ns after a rising edge
      @(posedge CLK);
      #(0.5 + (a * 1.6));
      PD = 1'b0;
      t_rel = $realtime;
      check_wake(t_rel, $sformatf("PD release %0.1f ns after a rising edge", 0.5 + a * 1.6));
    end

    // RST_N asserted in the middle of a frame: power-down at once, no DVALID.
    @(posedge TRACK);
    #(9.0 * SLOT + 4.0) RST_N = 1'b0;
    n_dvalid = 0;
    #0.5 chk_pd_state("RST_N asserted in slot 9");
    chk(^outs !== 1'bx, "no X after a reset in a frame");
    repeat (10) @(posedge CLK);
    chk(n_dvalid == 0, "RST_N in slot 9: no DVALID");
    @(negedge CLK);
    #1.0 RST_N = 1'b1;
    t_rel = $realtime;
    check_wake(t_rel, "RST_N release after a reset in a frame");

    // Mode pins: changed while running, they wait for the next wake
    // (frames 2 and 3 still in the specified mode); NS = 0 with DITHER = 1,
    // then DITHER = 1 alone (set while powered down), then back.
    @(posedge TRACK);
    #(5.0 * SLOT + 2.0) {NS, DITHER} = 2'b01;
    check_frame(5'd7, 1'b0, 1'b0);
    check_frame(5'd24, 1'b0, 1'b0);
    for (int m = 0; m < 3; m++) begin
      @(posedge TRACK);
      #(3.0) PD = 1'b1;
      repeat (6) @(posedge CLK);
      #1.0 chk_pd_state($sformatf("mode step %0d, powered down", m));
      if (m == 1) {NS, DITHER} = 2'b11;
      if (m == 2) {NS, DITHER} = 2'b10;
      repeat (3) @(posedge CLK);
      #4.0 PD = 1'b0;
      t_rel = $realtime;
      check_wake(t_rel, $sformatf("wake with NS %b DITHER %b", NS, DITHER));
      if (m == 0) fork  // in the next frame's s6, while running: waits for the wake
        #(8.0 * SLOT) {NS, DITHER} = 2'b10;
      join_none
      for (int f = 0; f < 24; f++) check_frame(5'((f * 11 + 3) % 32), 1'b0, 1'b0);
    end
    // both values of u were seen in the dithered frames
    chk(n_dith >= 40 && n_ones > 0 && n_ones < n_dith,
        $sformatf("%0d dithered frames, %0d with u[n] = 1", n_dith, n_ones));

    // monitor totals
    chk(n_x == 0,        $sformatf("%0d output changes to X/Z after reset", n_x));
    chk(n_offedge == 0,  $sformatf("%0d output changes off CLK edges", n_offedge));
    chk(n_glitch == 0,   $sformatf("%0d zero-width output glitches", n_glitch));
    $display("INFO: worst time from a release to the first DVALID: %0.2f ns (%0.2f cycles)",
             worst_wake, worst_wake / TCK);
    $display("INFO: %0d dithered frames, %0d with u[n] = 1", n_dith, n_ones);
    $display("%0d passed, %0d failed", npass, nfail);
    $finish(0);
  end

  // watchdog
  initial begin
    #200000;
    $display("FAIL: watchdog");
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $finish(0);
  end

endmodule

`default_nettype wire
