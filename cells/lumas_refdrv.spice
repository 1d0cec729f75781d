* ============================================================================
* lumas_refdrv.spice: bottom-plate reference drivers, dummy short
* ============================================================================
* EN = 1: a plate at VREF for D = 1, VSSA for D = 0; EN = 0: high-Z.
* EN rises late (after the sampler's input gates open), falls at once.
* DSH: dummy drivers off, then a TG shorts the dummy plates (VREF/2).
* Power-down: the controller holds the mid-scale code (plates average VREF/2).
* Dither plates: DB_P at VREF for DTH = 1, DB_N opposite; driven in every
* state (a floating plate drifts and steps TOP's common mode).
* Switches per 10 fF unit: NMOS 0.15u, PMOS 0.3u (12 kohm x 10 fF = 0.12 ns a
* unit at ss_cold, every group alike); PMOS n-well on VREF, its source.

* ---- one leg: D buffer, NAND/NOR gate drive, switches ----
* no non-overlap between a leg's switches: the overlap draws < 3 fC net from
* VREF against 85 fC a plate (tt, ss_cold, ff_hot), not worth two gates
.subckt lumas_refdrv_leg BP D ENE ENEB VREF VDDA VSSA wp=0.3u wn=0.15u
* block input inverter on VDDA, minimum load for the controller's bridge
XMD0N db D  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMD0P db D  VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMD1N dd db VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMD1P dd db VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* NAND(ENE, dd) -> gp; drives at most 4.8 um of PMOS gate (about 9 fF)
XMGPN1 gp  ENE gpx  VSSA sg13_lv_nmos w=0.3u l=0.13u
XMGPN2 gpx dd  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMGPP1 gp  ENE VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMGPP2 gp  dd  VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* NOR(ENEB, dd) -> gn; drives at most 2.4 um of NMOS gate (about 5 fF)
XMGNN1 gn  ENEB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMGNN2 gn  dd   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMGNP1 gn1 ENEB VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u
XMGNP2 gn  dd   gn1  VDDA sg13_lv_pmos w=0.9u l=0.2u
* the switches
XMSP BP gp VREF VREF sg13_lv_pmos w=wp l=0.13u
XMSN BP gn VSSA VSSA sg13_lv_nmos w=wn l=0.13u
.ends lumas_refdrv_leg

.subckt lumas_refdrv BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0
+ BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ DB_P DB_N DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 EN DSH DTH
+ VREF VDDA VSSA

* ---- VREF decoupling ---------------------------------------------------------
* 2.0 pF (36.5 um square): VREF comes through 100 ohm. When EN applies the
* MSB test code the cap holds the dip to 27 to 38 mV, and the 100 ohm x 2 pF
* = 0.2 ns recovery leaves < 0.01 mV of droop 8 ns after EN (frontend bench).
* lower (Metal5) plate on VSSA, so its substrate parasitic sits on ground;
* drawn over the legs' logic, 2 um behind the switches, on the VREF bus
XCVREF VREF VSSA cap_cmim w=36.5u l=36.5u

* ---- Logic on VDDA ------------------------------------------------------------
* Logic PMOS at L = 0.2 um: 4 nA/um off-current at ff_hot against 15 nA/um at
* 0.13 um (measured); the logic NMOS stay at 0.13 um, where this kit's NMOS
* leaks least (7 nA/um at ff_hot, more at longer L). Keeps power-down low.

* ---- EN: delayed rise, fast fall -----------------------------------------------
* input inverter on VDDA, twice minimum: drives the ene NOR's 0.9u pull-down
XME0N enb EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XME0P enb EN VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u
* four delay stages, minimum inverters each loaded by a 20 fF MIM, against
* the sampler's two stages of 10 fF: ene rises 0.51 ns (ff_hot), 0.79 ns (tt),
* 1.37 ns (ss_cold) after the input TGs' NMOS gates fall through VDDA/2
* (measured), so the input TGs are open before a driver closes
XME1N e1 enb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XME1P e1 enb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCE1  e1 VSSA cap_cmim w=3.6u l=3.6u
XME2N e2 e1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XME2P e2 e1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCE2  e2 VSSA cap_cmim w=3.6u l=3.6u
XME3N e3 e2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XME3P e3 e2 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCE3  e3 VSSA cap_cmim w=3.6u l=3.6u
XME4N enbd e3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XME4P enbd e3 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCE4  enbd VSSA cap_cmim w=3.6u l=3.6u
* ene = NOR(enb, enbd): rises only after the delayed copy, falls as soon as
* enb rises (fast turn-off); fans out to 10 NAND inputs, the dummy gating,
* eneb and the dither latch's inverter: 48 fF of wire across the legs
* (extracted layout), so the pull-down is 0.9u (0.3u for the 16 fF once
* estimated kept the drivers on 1.2 ns longer at ff_hot)
XMENN1 ene enb  VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XMENN2 ene enbd VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XMENP1 ene1 enbd VDDA VDDA sg13_lv_pmos w=1.8u l=0.2u
XMENP2 ene  enb  ene1 VDDA sg13_lv_pmos w=1.8u l=0.2u
* eneb fans out to 10 NOR inputs and the dummy gating: 51 fF of wire
* (extracted), three times the 15 fF once estimated, so three times the width
XMEBN eneb ene VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u
XMEBP eneb ene VDDA VDDA sg13_lv_pmos w=3.6u l=0.2u

* ---- DSH: dummy drivers off, then the dummy short -----------------------------
* input inverter on VDDA and a buffer
XMH0N hb DSH VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMH0P hb DSH VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMH1N h1 hb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMH1P h1 hb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* two delay stages loaded by 10 fF MIMs: hd = DSH delayed
XMH2N h2 h1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMH2P h2 h1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCH2  h2 VSSA cap_cmim w=2.53u l=2.53u
XMH3N hd h2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMH3P hd h2 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCH3  hd VSSA cap_cmim w=2.53u l=2.53u
* hxb = NOR(h1, hd): the dummy drivers may be on only when DSH and its delayed
* copy are both low (waits for the short to open on DSH's fall)
XMHXN1 hxb h1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMHXN2 hxb hd VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMHXP1 hx1 hd VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u
XMHXP2 hxb h1 hx1  VDDA sg13_lv_pmos w=0.9u l=0.2u
XMHIN  hx hxb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMHIP  hx hxb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* dummy enable ene5 = NOR(eneb, hx) = ene AND NOT(DSH or delayed DSH);
* ene5 and eneb5 carry 23 and 18 fF of wire (extracted) out to the dummy
* legs, so the NOR as the ene NOR and the inverter about 2x XMEB's old size
* (at minimum the dummy plates were 36 mV off 8 ns after EN at ss_cold)
XM5EN1 ene5 eneb VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XM5EN2 ene5 hx   VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u
XM5EP1 ene51 hx  VDDA VDDA sg13_lv_pmos w=1.8u l=0.2u
XM5EP2 ene5 eneb ene51 VDDA sg13_lv_pmos w=1.8u l=0.2u
XM5BN  eneb5 ene5 VSSA VSSA sg13_lv_nmos w=1.0u l=0.13u
XM5BP  eneb5 ene5 VDDA VDDA sg13_lv_pmos w=2.4u l=0.2u
* short gate: shb = NAND(h1, hd, eneb5): closes only after the delay AND once
* the dummy enable is down (interlock); opens as soon as DSH (h1) falls
XMSHN1 shb h1 sh1 VSSA sg13_lv_nmos w=0.45u l=0.13u
XMSHN2 sh1 hd sh2 VSSA sg13_lv_nmos w=0.45u l=0.13u
XMSHN3 sh2 eneb5 VSSA VSSA sg13_lv_nmos w=0.45u l=0.13u
XMSHP1 shb h1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMSHP2 shb hd VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMSHP3 shb eneb5 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMSIN  sh shb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMSIP  sh shb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* dummy short TG, 0.5 um + 0.5 um: about 37 kohm at 0.45 V at ss_cold (18.6
* kohm um) against the two 10 fF dummy units in series (5 fF): tau about
* 0.2 ns, 0.9 V to < 0.5 mV in 1.5 ns. Small, because its channel charge
* lands on the dummy plates as a common-mode step.
XMDSN BP_P5 sh  BP_N5 VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDSP BP_P5 shb BP_N5 VDDA sg13_lv_pmos w=0.5u l=0.13u

* ---- Driver legs: switch widths = units x (0.3 um PMOS, 0.15 um NMOS) ----------
XLP4 BP_P4 DP4 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=4.8u wn=2.4u
XLP3 BP_P3 DP3 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=2.4u wn=1.2u
XLP2 BP_P2 DP2 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=1.2u wn=0.6u
XLP1 BP_P1 DP1 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=0.6u wn=0.3u
XLP0 BP_P0 DP0 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=0.3u wn=0.15u
* the dummy legs at three times a unit's: the drawn dummy plate carries 3.4
* units with its wiring (signoff extract) and its enable ene5 comes 1.3 ns
* after ene at ss_cold; at 0.3u it stood 26 mV short 8 ns after EN there
XLP5 BP_P5 DP5 ene5 eneb5 VREF VDDA VSSA lumas_refdrv_leg wp=0.9u wn=0.45u
XLN4 BP_N4 DN4 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=4.8u wn=2.4u
XLN3 BP_N3 DN3 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=2.4u wn=1.2u
XLN2 BP_N2 DN2 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=1.2u wn=0.6u
XLN1 BP_N1 DN1 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=0.6u wn=0.3u
XLN0 BP_N0 DN0 ene  eneb  VREF VDDA VSSA lumas_refdrv_leg wp=0.3u wn=0.15u
XLN5 BP_N5 DN5 ene5 eneb5 VREF VDDA VSSA lumas_refdrv_leg wp=0.9u wn=0.45u

* ---- Dither leg: DTH to DB_P and DB_N --------------------------------------------
* DTH moves at s1 (track), s3 and s13. At s3 it comes on the CLK edge on which
* TOPSW falls and EN rises: a latch holds the old state from EN's rise until
* ene rises, so the plates move with the drivers, after the top-plate and
* input gates have opened, at every corner. Open while EN is low (s1) or ene
* is high (s13, power-down).
* input inverter on VDDA
XMT0N tb DTH VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMT0P tb DTH VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* three delay stages, minimum inverters each loaded by a 10 fF MIM: the new
* state reaches the latch after EN has closed it (through three light gates)
XMT1N t1 tb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMT1P t1 tb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCT1  t1 VSSA cap_cmim w=2.53u l=2.53u
XMT2N t2 t1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMT2P t2 t1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCT2  t2 VSSA cap_cmim w=2.53u l=2.53u
XMT3N t3 t2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMT3P t3 t2 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XCT3  t3 VSSA cap_cmim w=2.53u l=2.53u
* latch clock, closed (tl high, tlo low) from EN's rise to ene's. EN through
* its own two inverters and ene through one minimum inverter, so the
* drivers' enable nets carry one small gate (a NOR on enb and ene took the
* track-start break-before-make from 273 to 239 ps at ff_hot; now 262)
XMLE0N lb  EN  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMLE0P lb  EN  VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMLE1N le  lb  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMLE1P le  lb  VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMLDN  ldb ene VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMLDP  ldb ene VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* tlo = NAND(le, ldb): low (closed) while EN is high and ene still low
XMLN1 tlo le  tl1  VSSA sg13_lv_nmos w=0.3u l=0.13u
XMLN2 tl1 ldb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMLP1 tlo le  VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMLP2 tlo ldb VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
XMLIN tl tlo VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMLIP tl tlo VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* latch: TG t3 -> x while open; y = NOT x; clocked keeper y -> x while closed
XMXN t3 tlo x VSSA sg13_lv_nmos w=0.3u l=0.13u
XMXP t3 tl  x VDDA sg13_lv_pmos w=0.3u l=0.13u
XMYN y x VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMYP y x VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u
* keeper at minimum width: the TG overrides it if a glitch ever meets it open
XMKP1 k1 y   VDDA VDDA sg13_lv_pmos w=0.15u l=0.2u
XMKP2 x  tlo k1   VDDA sg13_lv_pmos w=0.15u l=0.2u
XMKN1 k2 y   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMKN2 x  tl  k2   VSSA sg13_lv_nmos w=0.15u l=0.13u
* complementary leg inputs from y with one stage each, so that the plates
* move together: pin = y through an always-on TG, nin = NOT y
XMPIN y VDDA pin VSSA sg13_lv_nmos w=0.3u l=0.13u
XMPIP y VSSA pin VDDA sg13_lv_pmos w=0.3u l=0.13u
XMNIN nin y VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMNIP nin y VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u
* the legs: minimum NMOS (a 5 fF plate needs half a unit's 0.15u) and PMOS at
* the groups' 2:1, so rise and fall match: 12 kohm x 5 fF, half a unit's RC
XMBPP DB_P pin VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XMBPN DB_P pin VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMBNP DB_N nin VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XMBNN DB_N nin VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
.ends lumas_refdrv
