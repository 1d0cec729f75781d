* ============================================================================
* lumas_sampler.spice: bottom-plate input sampler, top-plate switches, VCM
* ============================================================================
* TOPSW falls first (the sampling instant); the input gates follow a few
* hundred ps later through a loaded inverter chain, and at track start turn
* on two more loaded stages later, once the drivers are high-Z.
* Input gates: 0.6u + 0.6u a 10 fF unit, L = 0.13u: 184 kohm um at 0.55 V,
* ss_cold (measured), 3.1 ns a unit, 12 time constants in the 37.5 ns track.
* The drawn plates carry their wiring: each group's plate over its units' own
* capacitance is 1.83 (group 4), 2.05, 2.13, 2.43, 2.76 and 3.43 (dummy) at
* the drawn arrays, drivers and sampler (signoff extract, P and N averaged;
* the mesh, the tracks and the pairs' coupling); the smaller groups' gates
* widen by their ratio to group 4's, so every group keeps one RC (5.7 ns at
* 0.55 V, ss_cold: 6.5 time constants in the track). PMOS bulks on VDDA,
* NMOS on VSSA.
.subckt lumas_sampler VINP VINN BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0
+ BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 TOPP TOPN VCM TRACK TOPSW VREF VDDA VSSA

* ---- VCM = 13/18 VREF = 0.65 V ----------------------------------------------
* 18 equal rhigh segments (0.5 um x 16.8 um, 54.7 kohm at tt, 32.7 kohm at
* ff_hot, 79.5 kohm at ss_cold, measured): the ratio is set by matching alone.
* Total 985 kohm at tt; the worst VREF current is 0.9 V / 589 kohm = 1.5 uA at
* ff_hot (res bcs, 125 C), under the 2 uA budget. Nothing from VDDA.
* 13 segments VCM..VSSA, 5 segments VREF..VCM.
XR1  VREF r17  VSSA rhigh w=0.5u l=16.8u
XR2  r17  r16  VSSA rhigh w=0.5u l=16.8u
XR3  r16  r15  VSSA rhigh w=0.5u l=16.8u
XR4  r15  r14  VSSA rhigh w=0.5u l=16.8u
XR5  r14  VCM  VSSA rhigh w=0.5u l=16.8u
XR6  VCM  r12  VSSA rhigh w=0.5u l=16.8u
XR7  r12  r11  VSSA rhigh w=0.5u l=16.8u
XR8  r11  r10  VSSA rhigh w=0.5u l=16.8u
XR9  r10  r9   VSSA rhigh w=0.5u l=16.8u
XR10 r9   r8   VSSA rhigh w=0.5u l=16.8u
XR11 r8   r7   VSSA rhigh w=0.5u l=16.8u
XR12 r7   r6   VSSA rhigh w=0.5u l=16.8u
XR13 r6   r5   VSSA rhigh w=0.5u l=16.8u
XR14 r5   r4   VSSA rhigh w=0.5u l=16.8u
XR15 r4   r3   VSSA rhigh w=0.5u l=16.8u
XR16 r3   r2   VSSA rhigh w=0.5u l=16.8u
XR17 r2   r1   VSSA rhigh w=0.5u l=16.8u
XR18 r1   VSSA VSSA rhigh w=0.5u l=16.8u
* VCM decoupling, 1.0 pF (25.8 um square): the divider's 200 kohm Thevenin
* resistance cannot supply the top plates' charge within a frame; the cap
* holds it, and 1 fC of common-mode charge moves VCM by 1 mV.
* lower (Metal5) plate on VSSA, so its substrate parasitic sits on ground
XCVCM VCM VSSA cap_cmim w=25.8u l=25.8u

* ---- Logic on VDDA ------------------------------------------------------------
* Logic PMOS at L = 0.2 um: 4 nA/um off-current at ff_hot against 15 nA/um at
* 0.13 um (measured); the logic NMOS stay at 0.13 um, where this kit's NMOS
* leaks least (7 nA/um at ff_hot, more at longer L). Keeps power-down low.

* ---- TOPSW: top-plate TG drive (no added delay: opens first) ----------------
* input inverter on VDDA, minimum load for the controller's bridge
XMTS0N ts0 TOPSW VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTS0P ts0 TOPSW VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* ts drives the two top-TG NMOS gates (2 x 4 um, about 15 fF) and tsb
XMTS1N ts ts0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMTS1P ts ts0 VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u
* tsb drives the two top-TG PMOS gates (2 x 4 um)
XMTS2N tsb ts VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMTS2P tsb ts VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u

* ---- Top-plate TGs to VCM -------------------------------------------------------
* 4 um + 4 um: about 27 kohm um at 0.65 V at ss_cold (measured), so 6.8 kohm
* against the 350 fF top plate, tau = 2.4 ns, 15 time constants in the track.
XMTPN TOPP ts  VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMTPP TOPP tsb VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XMTNN TOPN ts  VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMTNP TOPN tsb VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=2

* ---- TRACK: delayed both ways, then the input TG gate drivers ----------------
* input inverter on VDDA
XMTR0N tr0 TRACK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTR0P tr0 TRACK VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* two delay stages, minimum inverters each loaded by a 10 fF MIM (a linear
* load); both edges are delayed: the input TGs' gates cross VDDA/2 0.30 ns
* (ff_hot), 0.41 ns (tt), 0.67 ns (ss_cold) after the top-plate TGs' (measured)
XMTR1N tr1 tr0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTR1P tr1 tr0 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCTR1  tr1 VSSA cap_cmim w=2.53u l=2.53u
XMTR2N tr2 tr1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTR2P tr2 tr1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCTR2  tr2 VSSA cap_cmim w=2.53u l=2.53u
* two more loaded stages: tr2d, tr2 delayed again (track start only)
XMTR6N tr6 tr2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTR6P tr6 tr2 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCTR6  tr6 VSSA cap_cmim w=2.53u l=2.53u
XMTR7N tr2d tr6 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMTR7P tr2d tr6 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCTR7  tr2d VSSA cap_cmim w=2.53u l=2.53u
* pre-driver tr3 = NOR(tr2, tr2d): falls with tr2 (the sampling edge keeps
* its timing), rises only after tr2d, so at track start the input gates
* turn on two loaded stages after the drivers' own gates are off (the
* drivers' NMOS gates fell after the input TGs' PMOS gates by 18 ps at tt
* and 57 ps at ff_hot with one NOT here: notes/failures.md)
XMTR3N1 tr3 tr2  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMTR3N2 tr3 tr2d VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* series pull-up at twice the inverter's width: the late edge, not hurried
XMTR3P1 tr3x tr2d VDDA VDDA sg13_lv_pmos w=1.8u l=0.2u
XMTR3P2 tr3  tr2  tr3x VDDA sg13_lv_pmos w=1.8u l=0.2u
* trb drives the PMOS gates of all input TGs (2 x 21.4 = 42.8 um, about
* 78 fF)
XMTR4N trb tr3 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMTR4P trb tr3 VDDA VDDA sg13_lv_pmos w=2.4u l=0.2u
* tr drives the NMOS gates of all input TGs (42.8 um)
XMTR5N tr trb VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMTR5P tr trb VDDA VDDA sg13_lv_pmos w=2.4u l=0.2u

* ---- Input TGs, P side: width = units x 0.6 um x the plate's ratio to group 4's
* group 4, 16 units: 9.6 um
XMIP4N BP_P4 tr  VINP VSSA sg13_lv_nmos w=9.6u l=0.13u ng=4
XMIP4P BP_P4 trb VINP VDDA sg13_lv_pmos w=9.6u l=0.13u ng=4
* group 3, 8 units: 4.8 um x 2.05/1.83 = 5.4 um
XMIP3N BP_P3 tr  VINP VSSA sg13_lv_nmos w=5.4u l=0.13u ng=4
XMIP3P BP_P3 trb VINP VDDA sg13_lv_pmos w=5.4u l=0.13u ng=4
* group 2, 4 units: 2.4 um x 2.13/1.83 = 2.8 um
XMIP2N BP_P2 tr  VINP VSSA sg13_lv_nmos w=2.8u l=0.13u ng=2
XMIP2P BP_P2 trb VINP VDDA sg13_lv_pmos w=2.8u l=0.13u ng=2
* group 1, 2 units: 1.2 um x 2.43/1.83 = 1.6 um
XMIP1N BP_P1 tr  VINP VSSA sg13_lv_nmos w=1.6u l=0.13u
XMIP1P BP_P1 trb VINP VDDA sg13_lv_pmos w=1.6u l=0.13u
* group 0, 1 unit: 0.6 um x 2.76/1.83 = 0.9 um
XMIP0N BP_P0 tr  VINP VSSA sg13_lv_nmos w=0.9u l=0.13u
XMIP0P BP_P0 trb VINP VDDA sg13_lv_pmos w=0.9u l=0.13u
* dummy, 1 unit: 0.6 um x 3.43/1.83 = 1.1 um
XMIP5N BP_P5 tr  VINP VSSA sg13_lv_nmos w=1.1u l=0.13u
XMIP5P BP_P5 trb VINP VDDA sg13_lv_pmos w=1.1u l=0.13u

* ---- Input TGs, N side: the same -------------------------------------------------
XMIN4N BP_N4 tr  VINN VSSA sg13_lv_nmos w=9.6u l=0.13u ng=4
XMIN4P BP_N4 trb VINN VDDA sg13_lv_pmos w=9.6u l=0.13u ng=4
XMIN3N BP_N3 tr  VINN VSSA sg13_lv_nmos w=5.4u l=0.13u ng=4
XMIN3P BP_N3 trb VINN VDDA sg13_lv_pmos w=5.4u l=0.13u ng=4
XMIN2N BP_N2 tr  VINN VSSA sg13_lv_nmos w=2.8u l=0.13u ng=2
XMIN2P BP_N2 trb VINN VDDA sg13_lv_pmos w=2.8u l=0.13u ng=2
XMIN1N BP_N1 tr  VINN VSSA sg13_lv_nmos w=1.6u l=0.13u
XMIN1P BP_N1 trb VINN VDDA sg13_lv_pmos w=1.6u l=0.13u
XMIN0N BP_N0 tr  VINN VSSA sg13_lv_nmos w=0.9u l=0.13u
XMIN0P BP_N0 trb VINN VDDA sg13_lv_pmos w=0.9u l=0.13u
XMIN5N BP_N5 tr  VINN VSSA sg13_lv_nmos w=1.1u l=0.13u
XMIN5P BP_N5 trb VINN VDDA sg13_lv_pmos w=1.1u l=0.13u
.ends lumas_sampler
