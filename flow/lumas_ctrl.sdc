# ============================================================================
# lumas_ctrl.sdc: controller constraints, 40 MHz
# ============================================================================
current_design lumas_ctrl

set clk_period 25.0                               ;# 40 MHz, 50 % duty: slots of 12.5 ns
set mixed {TRACK TOPSW SHARE CLEAR EN DSH}        ;# qp ^ qn outputs, change on both edges

# ---- Clock --------------------------------------------------------------
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [all_clocks]    ;# source jitter and margin
set_clock_uncertainty -hold 0.05 [all_clocks]

# CLKC, the comparator's clock, as it leaves the controller: rises on CLK's
# rise (qp), falls on CLK's fall (qn), so CLK's waveform at the port. Its
# latency is the tree, the mix flop and the XOR, as routed. As a clock's
# source the port takes no output delay: its latency is printed instead.
create_generated_clock -name CLKC -source [get_ports CLK] -divide_by 1 [get_ports CLKC]

# ---- Derate, limits -------------------------------------------------------
set_timing_derate -early 0.95                     ;# 5 % on cells and nets
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]                 ;# the kit's Liberty limit

# ---- Drivers and loads ----------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N PD NS DITHER}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {OUTP OUTN}] ;# comparator's 0.5u/1u output inverter
set_load 0.016 [all_outputs]                      ;# 15 fF of wire + a 0.15u/0.45u input inverter

# ---- Comparator outputs OUTP, OUTN (captured on CLK's fall) ----------------
# max: CLKC rises on CLK's rise, the comparator decides within 4 ns
# (row comparator_1mv_4ns).
set_input_delay -max 4.0 -clock CLKC [get_ports {OUTP OUTN}]
# min: CLKC falls with CLK's fall, the capture edge; the comparator then
# resets (OUTP/OUTN low) in 0.39 ns at the fastest (ff, 1.32 V, -40 C,
# doc/crossings.md). Hold is judged against that edge at the CLKC port, so it
# covers CLKC -> comparator -> OUTP/OUTN -> capture (second review, case 2).
set_input_delay -min 0.39 -clock CLKC -clock_fall -add_delay [get_ports {OUTP OUTN}]

# ---- Asynchronous inputs ----------------------------------------------------
set_input_delay 0.0 -clock CLK [get_ports {PD RST_N NS DITHER}]  ;# start of the bounds below
# PD: two-flop synchroniser; a bound of half a cycle keeps the wire short,
# no hold check on an asynchronous input.
set_max_delay 12.5 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
# RST_N: asserts asynchronously; its release may land at any edge, as every
# flop's D equals its reset value while in reset (power-down state) except
# the synchroniser's first stage pd_meta. Bound of a cycle, no removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
# NS, DITHER: static mode pins, loaded only while powered down (pd_sync = 1)
# and read by the outputs only from the next edge on; a cycle's bound, no
# hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {NS DITHER}]
set_false_path -hold -from [get_ports {NS DITHER}]

# ---- Outputs to the analog blocks ---------------------------------------
# Mixed outputs: within 2 ns of the launching edge, either edge, so each
# 12.5 ns slot keeps the plates' 8 ns settling (frontend bench) with margin.
set_output_delay -max [expr {$clk_period / 2 - 2.0}] -clock CLK [get_ports $mixed]
set_output_delay -max [expr {$clk_period / 2 - 2.0}] -clock CLK -clock_fall -add_delay [get_ports $mixed]
# DP, DN, DTH: launched on CLK's fall, settle 2 ns later, before CLKC's next
# rise (DTH moves with EN at s3 and DSH at s13).
set_output_delay -max [expr {$clk_period / 2 - 2.0}] -clock CLK [get_ports {DP[*] DN[*] DTH}]
# DOUT, DVALID: launched on CLK's rise, read on the next; half a period
# left to the reader.
set_output_delay -max [expr {$clk_period / 2}] -clock CLK [get_ports {DOUT[*] DVALID}]
# min: the receiving inverters have no hold time.
set_output_delay -min 0.0 -clock CLK -add_delay [get_ports [concat $mixed {DP[*] DN[*] DTH DOUT[*] DVALID}]]
set_output_delay -min 0.0 -clock CLK -clock_fall -add_delay [get_ports $mixed]
