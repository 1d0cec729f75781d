* ============================================================================
* offset.sp: comparator offset of one mismatch sample
* ============================================================================
* lumas_core with the shaper idle (SHARE = CLEAR = 0, VCM at its level): the
* drawn netlist replaces the schematic here once it exists.
* Trial: CLKC rises at 1 ns from reset, outputs read 6 ns later; steps of
* at most 10 ps (a sample read -17.49 mV at 5 and 10 ps, -17.61 at 20 ps,
* -18.43 at 50 ps).
* Search: bisection of the TOP differential vd (alter of the bench source
* keeps the sample's mismatch), INT at zero differential; vos_mv is the vd at
* which OUTP starts to win. 11 trials over +-60 mV: 0.06 mV.
* Common modes: the running converter's at tt (TOP 0.657 V, INT 0.663 V).
.param vcm_top=0.657 vcm_int=0.663

VS vdda 0 {vdd}
* clock: 100 ps edges behind 500 ohm (bridge output) and 15 fF of wiring
VCK ckgen 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
RCK ckgen clk 500
CWCK clk 0 15f
* idle shaper controls; VCM from a stiff bench level (decoupled in the IP)
VSH share 0 0
VCL clear 0 0
VVCM vcm 0 {vref*13/18}

* TOP: behind 10 kohm into 330 fF (array 320 fF, the sampler's open
* switches 5 fF, 3 fF of wiring to the core)
VTP stp 0 {vcm_top}
VTN stn 0 {vcm_top}
RTP stp tp 10k
RTN stn tn 10k
CTP tp 0 330f
CTN tn 0 330f
* INT: C_int and its wiring are inside lumas_core
VIP sip 0 {vcm_int}
VIN sin 0 {vcm_int}
RIP sip ip 10k
RIN sin in 10k
XC tp tn ip in vcm share clear clk op on vdda 0 lumas_core
* controller input and 15 fF of wiring
COP op 0 20f
CON on 0 20f

.control
* shell variables carry the search across the trials' plots
op
let vcm = (v(stp) + v(stn))/2
let vh = v(vdda)/2
set vcm = "$&vcm"
set vh = "$&vh"
set lo = -60e-3
set hi = 60e-3
repeat 11
  let mid = ($lo + $hi)/2
  let vp = $vcm + mid/2
  let vn = $vcm - mid/2
  set mid = "$&mid"
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  tran 10p 7n
  meas tran pend find v(op) at=7n
  if pend > $vh
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let vos_mv = 1e3*($lo + $hi)/2
* a search that ends at a limit has no offset to give: no figure, the run is void
if abs(vos_mv) < 59.9
  print vos_mv
else
  echo "offset beyond +-60 mV: the bisection ended at its limit; no figure"
end
.endc
.end
