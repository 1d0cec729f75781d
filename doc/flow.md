<!-- ==========================================================================
     flow.md: the controller's OpenROAD flow
     ========================================================================== -->
# The controller's OpenROAD flow

## 1. What it is

`rtl/lumas_ctrl.sv` goes through the kit's stock OpenROAD-flow-scripts for
ihp-sg13g2 to a routed, filled database, and the routed database is then
timed again with one library a session. Rows flow_setup_slack,
flow_hold_slack and flow_route_violations.

| file | what |
|---|---|
| `flow/run.sh` | the one script: empties `build/flow`, runs ORFS (`make finish`) there, then the two timing sessions; prints the figures; copies logs and reports to `$SIGNOFF_DIR` when set |
| `flow/config.mk` | ORFS design configuration |
| `flow/lumas_ctrl.sdc` | constraints |
| `flow/sta.tcl` | one-library session on `6_final.odb` and `6_final.spef`: slack, the OUTP/OUTN paths, the check of the mixed outputs |
| `flow/tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid, global-routing layer adjustment |

ORFS runs from `$FLOW_HOME` (`/opt/orfs/flow`) with `WORK_HOME` and the
working folder under `build/flow`: nothing is written under `/opt`.

Settings (`flow/config.mk`): slang front end (SystemVerilog); CORNERS =
slow fast, the platform's `sg13g2_stdcell_slow_1p08V_125C` and
`sg13g2_stdcell_fast_1p32V_m40C`; core utilisation 35 %, placement density
0.60; HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.1 ns; CTS_CLUSTER_SIZE 8
(Liberty's fanout limit of 8 binds the tree), CTS_BUF_DISTANCE 100 um;
tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment
0.3; fill without decap cells; one thread (NUM_CORES = 1).

The stock CTS repair runs (SKIP_CTS_REPAIR_TIMING not set): every budget in
the SDC counts from CLK at the controller's port, with the tree's latency
inside it, so the SDC needs no second reading after the tree is built.

## 2. Constraints

| item | setting | why |
|---|---|---|
| CLK | 25 ns (40 MHz), uncertainty 0.2 ns setup, 0.05 ns hold | |
| derate | `set_timing_derate -early 0.95`, `-late 1.05` | 5 %, cells and nets |
| CLKC | generated clock on the CLKC port, `-source CLK -divide_by 1` | rises with CLK (posedge flop), falls with CLK (negedge flop); latency as routed |
| OUTP, OUTN max | 4.0 ns after CLKC's rise | the comparator decides within 4 ns (row comparator_1mv_4ns) |
| OUTP, OUTN min | 0.39 ns after CLKC's fall | the comparator's fastest reset, ff, 1.32 V, -40 C (doc/crossings.md) |
| PD | `set_max_delay 12.5 -ignore_clock_latency`, no hold | asynchronous, two-flop synchroniser |
| RST_N | `set_max_delay 25 -ignore_clock_latency`, no hold | asynchronous; in reset every flop's D equals its reset value except the synchroniser's first stage, so its release may land at any edge |
| NS, DITHER | `set_max_delay 25 -ignore_clock_latency`, no hold | static mode pins, loaded only while powered down and read from the next edge on |
| TRACK, TOPSW, SHARE, CLEAR, EN, DSH | settle within 2 ns of either CLK edge (output delay 10.5 ns on both edges) | each 12.5 ns slot keeps the plates' 8 ns settling (frontend bench) |
| DP, DN, DTH | settle within 2 ns of CLK's fall | before CLKC's next rise; DTH moves with EN (s3) and DSH (s13) |
| DOUT, DVALID | half a period after CLK's rise | the rest left to the reader |
| min output delay | 0 | the receiving inverters have no hold time |
| loads | 16 fF on every output | 15 fF of wire and a 0.15u/0.45u input inverter |
| drivers | sg13g2_buf_4 on CLK, RST_N, PD, NS, DITHER; sg13g2_inv_1 on OUTP, OUTN | the comparator's 0.5u/1u output inverter |
| fanout | 8 | the kit's Liberty limit |

CLKC takes no output delay: a clock's source port is no data endpoint. Its
latency is printed instead (clkc_rise_latency_slow_ns).

## 3. CLKC -> comparator -> OUTP/OUTN -> capture

Second review, case 2: the capture flops (DP/DN, negedge) sample OUTP and
OUTN on CLK's fall, on which CLKC also falls, and the comparator then resets
OUTP/OUTN low. The hold check runs from CLKC's fall at the controller's
port: launch = CLK's fall + tree + mix flop + XOR + output buffer (the
generated clock's propagated latency) + 0.39 ns; capture = CLK's fall at
the capture flop + hold time, both edges derated (0.95 on the launch, 1.05
on the capture).

Review D4: with both corners in one session a generated clock's latency
mixes them. `flow/sta.tcl` therefore opens `6_final.odb` with
`6_final.spef` (OpenRCX, the platform's rules) and the SDC in a session that
reads the fast library alone, and again with the slow library alone.

- hold_slack_ns: the worst of the fast-alone session, the slow-alone
  session and the flow's own final report (both corners).
- setup_slack_ns: the worst of the slow-alone session, the fast-alone
  session and the flow's own final report.
- route_violations: the larger of the count in the detailed router's
  report (`5_route_drc.rpt`, one "violation type" a violation) and its
  metric (`5_2_route.json`); either missing fails the run.
- xor_outputs_single: the seven outputs made as the XOR of a posedge and a
  negedge flop must each be driven by one xor2/xnor2 (directly or through
  one buffer) whose inputs come from two flops (directly or through one
  buffer); the script fails with a message otherwise.
- Every driver of a net must be annotated by the SPEF (CTS's dummy loads
  drive none), or the session fails.

## 4. Results

Flow run of 21 December 2026, commit ce1c231 (the mode pins NS and DITHER
and the dither plates' DTH in the controller): `make flow` (`bash
flow/run.sh`) from the project's root, 07:03 UTC:

| figure | value |
|---|---|
| setup_slack_ns | 0.599 ns (slow; DSH's 2 ns output budget) |
| hold_slack_ns | 0.111 ns (fast, flow's session, lfsr[4] to lfsr[5]; 0.113 ns fast alone) |
| route_violations | 0 (92, 3, 4, 0 over the router's iterations) |
| xor_outputs_single | 7 |
| OUTP/OUTN hold slack, fast alone | 0.794 ns (CLKC's fall latency 0.41 ns) |
| OUTP/OUTN hold slack, slow alone | 1.396 ns |
| OUTP/OUTN setup slack, slow alone | 6.375 ns |
| CLKC latency, slow | 1.18 ns rising, 0.97 ns falling (budget 2 ns) |
| cells (without fill) | 367: 65 flops, 18 clock buffers, 58 clock inverters, 54 buffers from repair (port buffers included) |
| cell area | 5879 um2 (synthesis 5156 um2) |
| die | 24455 um2 (core 14174 um2) |
| antenna violations | 0 |
| run time | 162 s wall, 160 s CPU (one thread), machine shared |

Synthesis keeps 65 of the RTL's 67 flops: DP[5] and DN[5] never change
(dummy plates) and become tie cells. The modes added 28 flops (the 23-bit
LFSR, u[n], u[n-1], DTH, and the two mode flops) and 141 cells; the worst
setup path is still an output budget, and the worst hold path is now a
step of the LFSR's shift register.

The last run before the mode pins (20 December 2026): setup slack
0.691 ns, hold slack 0.129 ns, no route violation, 226 cells, 3571 um2,
die 16702 um2, 157 s wall.

## 5. Not done

- The hold bound 0.39 ns is the schematic comparator's reset at ff, 1.32 V,
  -40 C; the extracted core has not been run at that crossing (it resets
  slower at ff_hot: 0.69 ns against 0.47 ns on the schematic).
- The fast library is at -40 C and the slow at 125 C; the SPEF is one
  extraction (the platform's RCX rules), not a min/max RC pair.
- The routed controller is not in the converter benches: they co-simulate
  the RTL with 100 ps output delays (benches/ctrl_cosim.inc). The skew
  among the seven mixed outputs, which the sampler's break-before-make
  margins (234 ps at ff_hot) would feel, is not judged here.
- No DRC or LVS of the controller's GDS: the flow writes `6_final.gds`,
  and nothing judges it yet.
