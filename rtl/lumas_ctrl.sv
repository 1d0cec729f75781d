// ============================================================================
// lumas_ctrl.sv: frame sequencer, SAR register, power-down
// ============================================================================
// Frame table and timing: datasheet, section 4.

`default_nettype none

module lumas_ctrl (
  input  wire       CLK,     // 40 MHz, 50 % duty
  input  wire       RST_N,   // asynchronous, active low
  input  wire       PD,      // power-down request, asynchronous
  input  wire       NS,      // 1: first-order shaping; 0: plain SAR (static)
  input  wire       DITHER,  // 1: high-pass dither (static)
  input  wire       OUTP,    // comparator outputs, both low when reset
  input  wire       OUTN,
  output wire       TRACK,   // sampler on: input onto the bottom plates
  output wire       TOPSW,   // top plates to VCM
  output wire       SHARE,   // passive charge share into the integrator
  output wire       CLEAR,   // integrator cleared (first frame, power-down)
  output wire       CLKC,    // comparator clock
  output wire       EN,      // reference drivers on (0: plates high-Z)
  output wire       DSH,     // dummy drivers off, dummy plates shorted
  output reg        DTH,     // dither plates: 1 = P at VREF, N at VSSA
  output reg  [5:0] DP,      // P bottom plates: [5] dummy, [4:0] groups 16..1
  output reg  [5:0] DN,      // N bottom plates, same order
  output reg  [4:0] DOUT,    // code of the last complete frame
  output reg        DVALID   // 1 for s14-s15 of a complete frame
);

  // ---- PD synchroniser (posedge; reset reads "powered down") ------------
  logic pd_meta, pd_sync;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {pd_sync, pd_meta} <= 2'b11;
    else        {pd_sync, pd_meta} <= {pd_meta, PD};

  // ---- Mode pins: read while powered down, held through a burst ----------
  // Loaded on every rising edge while pd_sync = 1; frozen from the edge
  // that starts the burst, so a change while running waits for the next wake.
  logic ns_q, dith_q;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)       {ns_q, dith_q} <= 2'b10;    // the default mode
    else if (pd_sync) {ns_q, dith_q} <= {NS, DITHER};

  // ---- Frame counter (posedge) -----------------------------------------
  // run = 0: power-down state. cyc = cycle of the frame, slots 2cyc, 2cyc+1.
  // first = 1 through the first frame after power-down (holds CLEAR).
  logic       run, first;
  logic [2:0] cyc;
  logic       run_nx, first_nx;
  logic [2:0] cyc_nx;

  always_comb begin
    run_nx   = 1'b0;
    cyc_nx   = 3'd0;
    first_nx = 1'b1;
    if (!pd_sync) begin
      run_nx = 1'b1;
      if (run) begin                     // next cycle; 7 wraps to s0
        cyc_nx   = cyc + 3'd1;
        first_nx = first & (cyc != 3'd7);
      end
    end
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {run, cyc, first} <= {1'b0, 3'd0, 1'b1};
    else        {run, cyc, first} <= {run_nx, cyc_nx, first_nx};

  // ---- Outputs that change on both edges -------------------------------
  // TRACK, TOPSW, SHARE, CLEAR, CLKC, EN and DSH rise on one edge and fall on
  // the other, which no single flop does. Each is Q = qp ^ qn, qp a posedge
  // and qn a negedge flop: on an edge the flop of that edge loads
  // (target ^ the other flop), so Q takes the target. qp and qn never change
  // on the same edge (12.5 ns apart), so the XOR sees one input move at a time
  // and cannot glitch. CLKC is the p ^ n form of the brief in this notation.
  // Vector order: {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH}.
  localparam logic [6:0] MIX_PD = 7'b0101010;   // power-down values

  logic [6:0] tgt_p, tgt_n, mix_p, mix_n;

  // target of the slot that the rising edge starts (from the next state)
  always_comb begin
    if (!run_nx)
      tgt_p = MIX_PD;
    else
      tgt_p = { cyc_nx <= 3'd1,                      // TRACK  s0, s2
                cyc_nx <= 3'd1,                      // TOPSW  s0, s2
                ns_q & (cyc_nx == 3'd7),             // SHARE  s14
                (first_nx & (cyc_nx <= 3'd1)) | ~ns_q, // CLEAR s0, s2 (first)
                (cyc_nx >= 3'd2) & (cyc_nx <= 3'd6), // CLKC   s4 .. s12
                cyc_nx >= 3'd2,                      // EN     s4 .. s14
                cyc_nx == 3'd7 };                    // DSH    s14
  end

  // target of the slot that the falling edge starts (state is stable)
  always_comb begin
    if (!run)
      tgt_n = MIX_PD;
    else
      tgt_n = { cyc == 3'd0,                         // TRACK  s1
                cyc == 3'd0,                         // TOPSW  s1
                1'b0,                                // SHARE  falls at s15
                (first & (cyc == 3'd0)) | ~ns_q,     // CLEAR  s1 (first)
                1'b0,                                // CLKC   low in odd slots
                cyc >= 3'd1,                         // EN     s3 .. s15
                cyc >= 3'd6 };                       // DSH    s13, s15
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) mix_p <= MIX_PD;
    else        mix_p <= tgt_p ^ mix_n;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) mix_n <= 7'd0;
    else        mix_n <= tgt_n ^ mix_p;

  assign {TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH} = mix_p ^ mix_n;

  // ---- SAR register and plate codes (negedge) --------------------------
  // s3 (cyc 1) applies the MSB test code; s5..s13 (cyc 2..6) keep or drop
  // the bit under test and set the next one; s13 leaves the final code.
  // DP/DN hold through s15 and the next track (EN = 0 there). They follow
  // the power-down state on the falling edge after the frame ends.
  logic [4:0] test;                      // bit under test, one-hot
  logic [4:0] sar, sar_nx;               // sar: the P data bits now
  logic       bit_one;

  // Power-down plate levels: the mid-scale code, P data 10000 with the dummy
  // at VSSA and N data 01111 with the dummy at VREF, so that each array's
  // mean bottom-plate level is VREF/2, the input common mode. Holding every
  // plate at VSSA instead left 0.45 V x 320 fF a side to flow into VCM when
  // tracking resumed, and VCM sat 150 mV high for the first frames after
  // wake (notes/failures.md).
  localparam logic [5:0] PD_DP = 6'b0_10000;
  localparam logic [5:0] PD_DN = 6'b1_01111;

  assign sar     = DP[4:0];
  assign bit_one = OUTN & ~OUTP;

  always_comb begin
    case (cyc)
      3'd2:    test = 5'b10000;
      3'd3:    test = 5'b01000;
      3'd4:    test = 5'b00100;
      3'd5:    test = 5'b00010;
      3'd6:    test = 5'b00001;
      default: test = 5'b00000;
    endcase
    if (cyc == 3'd1)
      sar_nx = 5'b10000;
    else
      sar_nx = (sar & ~test) | (bit_one ? test : 5'b00000) | (test >> 1);
  end

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      DP <= PD_DP;
      DN <= PD_DN;
    end else if (!run) begin
      DP <= PD_DP;                       // mid-scale: arrays at VREF/2 mean
      DN <= PD_DN;
    end else if (cyc != 3'd0 && cyc != 3'd7) begin
      DP <= {1'b0, sar_nx};              // dummy P at VSSA
      DN <= {1'b1, ~sar_nx};             // dummy N at VREF
    end

  // ---- Dither plates (negedge) -----------------------------------------
  // u[n] is the bit of frame n. The plates hold u[n-1] through track (set
  // at s1) and sampling, move to u[n] at s3 with EN, and return to u[n-1]
  // at s13 with DSH, so the residue that SHARE takes is undithered. In
  // power-down, with DITHER = 0 and through the first frame after wake,
  // u = 0: the plates are driven, DTH = 0, and the first code is the plain
  // SAR code. 23-bit maximal-length LFSR, x^23 + x^18 + 1, one step a
  // dithered frame, reset by RST_N only (bursts do not repeat a sequence).
  localparam logic [22:0] LFSR_SEED = 23'h4C_3A95;
  logic [22:0] lfsr;
  logic        u_cur, u_prev;            // u[n], u[n-1]
  logic        fresh;                    // this frame takes a new bit

  assign fresh = dith_q & ~first;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      lfsr  <= LFSR_SEED;
      u_cur <= 1'b0;
      u_prev <= 1'b0;
      DTH   <= 1'b0;
    end else if (!run) begin
      u_cur <= 1'b0;
      u_prev <= 1'b0;
      DTH   <= 1'b0;
    end else begin
      case (cyc)
        3'd0: begin                      // s1: u[n-1] in track, draw u[n]
          DTH    <= u_cur;
          u_prev <= u_cur;
          u_cur  <= fresh & lfsr[22];
          if (fresh) lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        end
        3'd1: DTH <= u_cur;              // s3: u[n] with EN
        3'd6: DTH <= u_prev;             // s13: u[n-1] with DSH
        default: ;
      endcase
    end

  // ---- Result (posedge, s14) -------------------------------------------
  // DP[4:0] has held the final code since s13. A frame cut by power-down
  // never reaches cyc 7 with run = 1, so it gives no DVALID.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      DOUT   <= 5'd0;
      DVALID <= 1'b0;
    end else begin
      DVALID <= run_nx & (cyc_nx == 3'd7);
      if (run_nx & (cyc_nx == 3'd7))
        DOUT <= sar;
    end

endmodule

`default_nettype wire
