* ============================================================================
* gmatch.sp: residue weight g of one mismatch sample
* ============================================================================
* lumas_core with the shaper idle (SHARE = CLEAR = 0, VCM at its level), fed
* as in offset.sp. Trial: CLKC rises at 1 ns from reset, OUTP read at 8 ns.
* 1. Offset: bisection of the TOP differential, INT at zero: vos (9 trials
*    over +-64 mV, 0.25 mV).
* 2. Balance about the offset: TOP at vos + 10 mV, INT bisected over
*    [-10, -2.5] mV; TOP at vos - 10 mV, INT over [2.5, 10] mV (g from 1 to
*    4, 10 trials each). OUTP wins for (vt - vos) + g vi > 0, so
*    g = 20 mV / (vi(-) - vi(+)), whatever the offset.
* A search that ends at its bracket's edge prints no figure: the run is void.
* Steps of at most 20 ps: one sample read g = 1.988 at 20 ps, 1.986 at 10 ps,
* 2.052 at 50 ps.
* Common modes: the running converter's at tt (TOP 0.657 V, INT 0.663 V).
.param vcm_top=0.657 vcm_int=0.663

VS vdda 0 {vdd}
* clock: 100 ps edges behind 500 ohm (bridge output) and 15 fF of wiring
VCK ckgen 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
RCK ckgen clk 500
CWCK clk 0 15f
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
XC tp tn ip in vcm 0 0 clk op on vdda 0 lumas_core
* controller input and 15 fF of wiring
COP op 0 20f
CON on 0 20f

.control
* shell variables carry the searches across the trials' plots
op
let vct = (v(stp) + v(stn))/2
let vci = (v(sip) + v(sin))/2
let vh = v(vdda)/2
set vct = "$&vct"
set vci = "$&vci"
set vh = "$&vh"
set void = 0
* ---- 1. offset ----
set lo = -64e-3
set hi = 64e-3
repeat 9
  let mid = ($lo + $hi)/2
  let vp = $vct + mid/2
  let vn = $vct - mid/2
  set mid = "$&mid"
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  tran 20p 8n
  meas tran oend find v(op) at=8n
  if oend > $vh
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let vos = ($lo + $hi)/2
if abs(vos) > 63e-3
  echo "offset search ended at +-64 mV"
  set void = 1
end
set vos = "$&vos"
* ---- 2. balance at TOP = vos + 10 mV, then vos - 10 mV ----
foreach side 1 2
  let vt = $vos + 10e-3
  set lo = -10e-3
  set hi = -2.5e-3
  if $side = 2
    let vt = $vos - 10e-3
    set lo = 2.5e-3
    set hi = 10e-3
  end
  set lo0 = "$lo"
  set hi0 = "$hi"
  let vp = $vct + vt/2
  let vn = $vct - vt/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  repeat 10
    let mid = ($lo + $hi)/2
    let vp = $vci + mid/2
    let vn = $vci - mid/2
    set mid = "$&mid"
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 20p 8n
    meas tran oend find v(op) at=8n
    if oend > $vh
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let vi = ($lo + $hi)/2
  let e1 = abs(vi - $lo0)
  let e2 = abs(vi - $hi0)
  if e1 lt 20e-6
    echo "balance search $side ended at its bracket's edge"
    set void = 1
  end
  if e2 lt 20e-6
    echo "balance search $side ended at its bracket's edge"
    set void = 1
  end
  set vi$side = "$&vi"
end
let vos_mv = 1e3*$vos
let g = 20e-3/($vi2 - $vi1)
if $void = 0
  print vos_mv
  print g
else
  echo "search at an edge: no g figure, run void"
end
.endc
.end
