* ============================================================================
* lumas_shaper.spice: passive shaper, C_int with SHARE and CLEAR
* ============================================================================
* a = C_top/(C_top + C_int) = 0.5; v[n+1] = (1 - a) v[n] + a r[n].
* Ping-pong: C_int shares with the array at s14 (SHARE) and holds for the
* residue pair the rest of the frame; never both.
.subckt lumas_shaper TOPP TOPN INTP INTN VCM SHARE CLEAR VDDA VSSA
* ---- input inverters (the bridges drive only these) ----
* minimum L, a few fF on the bridge
XI1N shb  SHARE VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XI1P shb  SHARE VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
* drives the two 3u SHARE NMOS gates (~10 fF): fan-out of about 3
XI2N sh   shb VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XI2P sh   shb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XI3N clb  CLEAR VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XI3P clb  CLEAR VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XI4N cl   clb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XI4P cl   clb VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
* ---- SHARE gates, TOP to INT near VCM = 0.65 V ----
* 3u + 3u: ~9 kohm at ss_cold into 175 fF, tau 1.6 ns, < 1% in 10 ns
* equal junctions on TOP and INT keep a at 0.5
XSPN TOPP sh  INTP VSSA sg13_lv_nmos w=3u l=0.13u
XSPP TOPP shb INTP VDDA sg13_lv_pmos w=3u l=0.13u
XSNN TOPN sh  INTN VSSA sg13_lv_nmos w=3u l=0.13u
XSNP TOPN shb INTN VDDA sg13_lv_pmos w=3u l=0.13u
* ---- CLEAR ----
* INTP-INTN short: 2u + 2u, ~14 kohm at ss_cold, cleared within the track
XCSN INTP cl  INTN VSSA sg13_lv_nmos w=2u l=0.13u
XCSP INTP clb INTN VDDA sg13_lv_pmos w=2u l=0.13u
* each side to VCM: 1u + 1u, only the common mode (VCM holds it in PD)
XCPN INTP cl  VCM  VSSA sg13_lv_nmos w=1u l=0.13u
XCPP INTP clb VCM  VDDA sg13_lv_pmos w=1u l=0.13u
XCNN INTN cl  VCM  VSSA sg13_lv_nmos w=1u l=0.13u
XCNP INTN clb VCM  VDDA sg13_lv_pmos w=1u l=0.13u

* ---- C_int: 32 x 10 fF, a 5 fF half unit and a trim a side, the array's units ----
* separate instances draw their own mismatch; PLUS on INT, lower plate on VSSA
XCIP0  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP1  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP2  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP3  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP4  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP5  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP6  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP7  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP8  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP9  INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP10 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP11 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP12 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP13 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP14 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP15 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP16 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP17 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP18 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP19 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP20 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP21 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP22 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP23 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP24 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP25 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP26 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP27 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP28 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP29 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP30 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIP31 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIN0  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN1  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN2  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN3  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN4  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN5  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN6  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN7  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN8  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN9  INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN10 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN11 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN12 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN13 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN14 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN15 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN16 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN17 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN18 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN19 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN20 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN21 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN22 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN23 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN24 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN25 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN26 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN27 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN28 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN29 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN30 INTN VSSA cap_cmim w=2.53u l=2.53u
XCIN31 INTN VSSA cap_cmim w=2.53u l=2.53u
* trim, two units a side: the drawn arrays' TOP load (TOPP-TOPN 21 fF,
* counted twice in the differential share) took a from 0.484 to 0.511 at tt;
* 20 fF more a side bring it back to 0.50 (layout: dummy-row places)
XCIPT0 INTP VSSA cap_cmim w=2.53u l=2.53u
XCIPT1 INTP VSSA cap_cmim w=2.53u l=2.53u
XCINT0 INTN VSSA cap_cmim w=2.53u l=2.53u
XCINT1 INTN VSSA cap_cmim w=2.53u l=2.53u
* the dither capacitor's twin (lumas_cdac's 5 fF on each TOP): a stays put
XCIPD  INTP VSSA cap_cmim w=1.775u l=1.775u
XCIND  INTN VSSA cap_cmim w=1.775u l=1.775u
.ends lumas_shaper
