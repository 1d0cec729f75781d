// ============================================================================
// lumas_ctrl.sv: frame sequencer, SAR register, power-down
// ============================================================================
// Frame table and timing: datasheet, section 4.

`default_nettype none

module lumas_ctrl (
  input  wire       CLK,     // 40 MHz, 50 % duty
  input  wire       RST_N,   // asynchronous, active low
  input  wire       PD,      // power-down request, asynchronous
  input  wire       OUTP,    // comparator outputs, both low when reset
  input  wire       OUTN,
  output wire       TRACK,   // sampler on: input onto the bottom plates
  output wire       TOPSW,   // top plates to VCM
  output wire       SHARE,   // passive charge share into the integrator
  output wire       CLEAR,   // integrator cleared (first frame, power-down)
  output wire       CLKC,    // comparator clock
  output wire       EN,      // reference drivers on (0: plates high-Z)
  output wire       DSH,     // dummy drivers off, dummy plates shorted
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
                cyc_nx == 3'd7,                      // SHARE  s14
                first_nx & (cyc_nx <= 3'd1),         // CLEAR  s0, s2 (first)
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
                first & (cyc == 3'd0),               // CLEAR  s1 (first)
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
