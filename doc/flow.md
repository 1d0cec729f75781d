<!-- ==========================================================================
     flow.md: rules for the controller's OpenROAD flow
     ========================================================================== -->
# The controller's OpenROAD flow (not built yet)

`rtl/lumas_ctrl.sv` goes through the kit's stock OpenROAD flow for
ihp-sg13g2 at 25 ns, CORNERS slow fast, with a 5% derate (rows
flow_setup_slack, flow_hold_slack, flow_route_violations).

Rules for it, from the design reviews:

- Second review, case 2: CLKC falls on the falling CLK edge on which the
  controller captures OUTP and OUTN. In the routed netlist CLKC can leave
  before the clock tree reaches the capture flops, and the comparator's reset
  then returns OUTP/OUTN low before they are captured. The SDC therefore
  gives OUTP and OUTN a minimum input delay referred to CLKC's falling edge at
  the controller's output, equal to the comparator's fastest reset time (its
  output fall after CLKC falls, from the comparator bench, at the corner that
  D4 below sets), so that flow_hold_slack covers the path CLKC -> comparator
  -> OUTP/OUTN -> capture.
  The comparator bench prints that delay as t_reset_ns: 0.44 ns at ff_hot,
  0.57 ns at tt, 0.83 ns at ss_cold (`signoff sim signoff/lumas.toml
  comparator`, schematic, first whole-converter issue).
- The plan review, drawn core and model, D4: the fast library is at 1.32 V,
  -40 C, not at ff_hot's 125 C, and one session with both corners mixes them
  in a generated clock's latency (0.2 to 0.4 ns of optimism against 0.44 ns).
  So the reset time is measured at ff, 1.32 V, -40 C (a crossing), and the
  path CLKC -> comparator -> OUTP/OUTN -> capture has its hold judged with
  the fast library alone.
  Measured (doc/crossings.md, crossing ff_cold_high, schematic): 0.39 ns, the
  fastest reset of every corner and crossing. The drawn core resets slower
  (0.69 ns at ff_hot extracted against 0.47 ns on the schematic, comparator
  bench), so 0.39 ns is the bound to take until the extracted core is run at
  that crossing.
- The seven outputs made as the XOR of a rising-edge and a falling-edge flop
  (TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH) stay single xor2/xnor2 cells, or
  they may glitch.
