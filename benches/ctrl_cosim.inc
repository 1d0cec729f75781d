* ============================================================================
* ctrl_cosim.inc: the controller in d_cosim (Icarus), with bridges
* ============================================================================
* needs build/lumas_cosim.vvp (make rtl); pin order = rtl/lumas_cosim.sv bits
.subckt lumas_ctrl_cosim CLK RST_N PD NS DITHER OUTP OUTN TRACK TOPSW SHARE
+ CLEAR CLKC EN DSH DTH DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID XSEEN
* inputs: one threshold at vddd/2 (no undefined band); 10 ps bridge delay
aibr [CLK RST_N PD NS DITHER OUTP OUTN] [d_clk d_rst_n d_pd d_ns d_dither d_outp d_outn] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p
* the Verilog model; delay = its output delay, set to 100 ps (a setting that
* stands for the flops' clock-to-output time, not a characterised figure)
acos [d_clk d_rst_n d_pd d_ns d_dither d_outp d_outn]
+ [d_track d_topsw d_share d_clear d_clkc d_en d_dsh d_dth
+  d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_xseen] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lumas_cosim.vvp"]
+ delay=100p
* outputs: 100 ps edges (the bridge's default is 1 ns); X or Z shows at
* vddd/2
aobr [d_track d_topsw d_share d_clear d_clkc d_en d_dsh d_dth
+  d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_xseen]
+ [TRACK TOPSW SHARE CLEAR CLKC EN DSH DTH DP5 DP4 DP3 DP2 DP1 DP0
+  DN5 DN4 DN3 DN2 DN1 DN0 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID XSEEN] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p
.ends lumas_ctrl_cosim
