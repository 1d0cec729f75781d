// ============================================================================
// lumas_analog.sv: real-number model of the analog core
// ============================================================================
// Units: input LSB (56.25 mV differential), x = 0 at 0 V differential.
//   sample (TOPSW falls):  xs   = x + n_ktc;  us = DTH
//   compare (CLKC rises):  OUTN = xs + h(v) + off + n_cmp - dth (DTH - us) > T[c]
//   share (SHARE falls):   v    = (1 - a) v + a (xs - D[k] - dth (DTH - us)) + delta
//   clear (CLEAR high):    v    = 0 (as it rises and at the sampling instant)
// c: the trial code on the P plates; k: the final code. T[c] and D[k] are the
// top-plate levels read from a transistor run (benches/model.py), the input
// path's gain and nonlinearity folded in; the defaults are the ideal ones.
// h(v): the residue pair's weight on the state, g v, or where H lines are
// given the comparator's trip characteristic, linear between its points and
// beyond the outer ones along their chords through zero. dth: the levels'
// step for the dither plates' DTH 0 -> 1 (0.5 ideal: a 5 fF plate a side).
// NS and DITHER act through the controller (SHARE, CLEAR and DTH).
// Parameters come from a file, "+params=FILE", a line each:
//   a 0.5 | g 2 | off 0 | delta 0 | sig_ktc 0 | sig_cmp 0 | seed 1 | dth 0.5
//   D k level | T c level | H v h (v rising, at most 16)
// +force=FILE: a code a frame (a transistor run's), which the share uses for
// k in place of the model's own: the state follows those codes, the
// decisions are still the model's. +trace=FILE: a line a decision (frame,
// c, z, v), z = the comparator's input less T[c] (z > 0: bit 1).

`timescale 1ns / 1ps
`default_nettype none

module lumas_analog (
  input  wire       TRACK,
  input  wire       TOPSW,
  input  wire       SHARE,
  input  wire       CLEAR,
  input  wire       CLKC,
  input  wire       EN,
  input  wire       DSH,
  input  wire       DTH,
  input  wire [5:0] DP,
  input  wire [5:0] DN,
  output logic      OUTP,
  output logic      OUTN
);

  // ---- parameters -------------------------------------------------------
  real a = 0.5, g = 2.0, off = 0.0, delta = 0.0, dth = 0.5;
  real Hv [0:15];
  real Hh [0:15];
  integer nh = 0;                       // points of the trip characteristic
  real sig_ktc = 0.0, sig_cmp = 0.0;
  real D [0:31];
  real T [0:31];
  integer seed = 1;

  // ---- state ------------------------------------------------------------
  real x = 0.0;                         // input, set by the bench
  real xs = 0.0;                        // sampled input
  real us = 0.0;                        // dither plates' state when sampled
  logic dth_late = 1'b0;                // DTH just after its edge (below)
  real v = 0.0;                         // integrator
  real z;
  integer frame = 0;                    // sampling instants so far
  integer kf = 0;                       // the forced code of this frame
  integer ffd = 0, tfd = 0;             // +force and +trace files

  // uniform draw in (0, 1): xorshift32, the same in every simulator
  logic [31:0] rng = 32'h2545_f491;
  function automatic real uniform();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return (rng + 0.5) / 4294967296.0;
  endfunction

  // the residue pair's weight on the state v, in input LSB at TOP
  function automatic real h(input real vv);
    integer k;
    if (nh < 2) return g * vv;
    if (vv <= Hv[0])      return Hh[0] * vv / Hv[0];
    if (vv >= Hv[nh - 1]) return Hh[nh - 1] * vv / Hv[nh - 1];
    for (k = 1; k < nh; k++)
      if (vv <= Hv[k])
        return Hh[k - 1] + (Hh[k] - Hh[k - 1]) * (vv - Hv[k - 1]) / (Hv[k] - Hv[k - 1]);
    return g * vv;                      // not reached
  endfunction

  // standard normal draw (Box-Muller)
  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin : load
    string path, name;
    integer fd, k, n;
    real val, hval;
    for (k = 0; k < 32; k++) begin
      D[k] = k - 15.5;                  // code k's centre
      T[k] = k - 16.0;                  // threshold below code k
    end
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "lumas_analog: cannot open %s", path);
      while (!$feof(fd)) begin
        n = $fscanf(fd, "%s", name);
        if (n == 1) begin
          if      (name == "a")       n = $fscanf(fd, "%f", a);
          else if (name == "g")       n = $fscanf(fd, "%f", g);
          else if (name == "off")     n = $fscanf(fd, "%f", off);
          else if (name == "delta")   n = $fscanf(fd, "%f", delta);
          else if (name == "sig_ktc") n = $fscanf(fd, "%f", sig_ktc);
          else if (name == "sig_cmp") n = $fscanf(fd, "%f", sig_cmp);
          else if (name == "seed")    n = $fscanf(fd, "%d", seed);
          else if (name == "dth")     n = $fscanf(fd, "%f", dth);
          else if (name == "H") begin
            n = $fscanf(fd, "%f %f", val, hval);   // Icarus: no array word here
            if (n != 2 || nh >= 16) $fatal(1, "lumas_analog: bad H line");
            Hv[nh] = val;
            Hh[nh] = hval;
            if (nh > 0 && Hv[nh] <= Hv[nh - 1]) $fatal(1, "lumas_analog: H lines must rise in v");
            if (Hv[nh] == 0.0 && Hh[nh] != 0.0) $fatal(1, "lumas_analog: H at v = 0 must be 0");
            nh = nh + 1;
          end
          else if (name == "D" || name == "T") begin
            n = $fscanf(fd, "%d %f", k, val);
            if (n != 2 || k < 0 || k > 31) $fatal(1, "lumas_analog: bad %s line", name);
            if (name == "D") D[k] = val; else T[k] = val;
          end
          else $fatal(1, "lumas_analog: unknown parameter %s", name);
          if (n < 1) $fatal(1, "lumas_analog: no value for %s", name);
        end
      end
      $fclose(fd);
    end
    if (nh == 1) $fatal(1, "lumas_analog: one H line; the characteristic needs two or more");
    if (nh > 1 && !(Hv[0] < 0.0 && Hv[nh - 1] > 0.0))
      $fatal(1, "lumas_analog: the H points must span v = 0");
    if ($value$plusargs("force=%s", path)) begin
      ffd = $fopen(path, "r");
      if (ffd == 0) $fatal(1, "lumas_analog: cannot open %s", path);
    end
    if ($value$plusargs("trace=%s", path)) begin
      tfd = $fopen(path, "w");
      if (tfd == 0) $fatal(1, "lumas_analog: cannot open %s", path);
    end
    rng = rng ^ seed;                   // a zero state would stay zero
    if (rng == 0) rng = 32'h2545_f491;
  end

  initial {OUTP, OUTN} = 2'b00;

  // DTH moves on the controller edge on which TOPSW falls at s3; the plates
  // are read as they were before it (the blocks delay the plates' move)
  always @(DTH) dth_late <= #0.01 DTH;

  // ---- sampler: the sampling instant -----------------------------------
  always @(negedge TOPSW) begin
    xs = x + sig_ktc * gauss();
    us = dth_late;
    frame = frame + 1;
    if (ffd != 0)
      if ($fscanf(ffd, "%d", kf) != 1 || kf < 0 || kf > 31)
        $fatal(1, "lumas_analog: no code 0..31 for frame %0d in the force file", frame);
  end

  // ---- comparator: decides 1 ns after CLKC rises, resets 0.4 ns after it
  // falls (both low), after the falling CLK edge that captures it ----------
  always @(posedge CLKC) begin
    z = xs + h(v) + off + sig_cmp * gauss() - dth * (DTH - us) - T[DP[4:0]];
    if (tfd != 0) $fdisplay(tfd, "%0d %0d %.6f %.6f", frame, DP[4:0], z, v);
    #1.0 if (CLKC) {OUTP, OUTN} = (z > 0.0) ? 2'b01 : 2'b10;
  end
  always @(negedge CLKC) #0.4 {OUTP, OUTN} = 2'b00;

  // ---- shaper: share at SHARE's fall, clear while CLEAR is high ---------
  // k: the final code on the P plates, or the forced one
  always @(negedge SHARE)
    if (!CLEAR) v = (1.0 - a) * v + a * (xs - D[(ffd != 0) ? kf[4:0] : DP[4:0]]
                                         - dth * (DTH - us)) + delta;
  // (again at the sampling instant, for a state written while CLEAR was high)
  always @(posedge CLEAR or negedge TOPSW) if (CLEAR) v = 0.0;

  final if (tfd != 0) $fclose(tfd);

endmodule

`default_nettype wire
