* ============================================================================
* share.sp: shaper sharing factor a from two shares
* ============================================================================
* Both arrays (lumas_cdac) and lumas_core with the comparator idle (CLKC = 0,
* reset, as in slot s14), and lumas_sampler with its gates open (TRACK and
* TOPSW low), the input at VREF/2. The blocks' wiring is in their extracted
* netlists; TOP also carries 3 fF of route to the core, as
* cells/lumas_adc.spice. The bottom plates sit at VREF/2 behind their
* drivers' resistance (12 kohm a unit), the dither plates where the converter
* holds them with DTH = 0 (P at VSSA, N at VREF) behind their legs' 12 kohm.
* TOP and INT start from .ic (differential +40 mV and -20 mV about the
* converter's running common modes: running_cm.inc's, or the model bench's
* own). Share 1 at 1 ns; the MSB plates then step
* by -+64 mV (TOP to about -50 mV); share 2 at 31 ns. Each share gives
*     VI' - VI = a (VT - VI) + delta
* (differential, VT and VI 0.1 ns before SHARE, VI' 2 ns after it falls);
* the two solve a and the step delta that a zero residue leaves (SHARE
* injection). pole = 1 - 3a (g = 2).
* Bench shaper (row shaper_pole, every corner) and bench share (30 samples
* at ss_cold) run this deck; so does the model bench, at its common modes.
.include running_cm.inc
.param vt0=40m vi0=-20m db=64m

VDDA vdda 0 {vdd}
VVCM vcm 0 {vref*13/18}
* SHARE: 12.5 ns slots at 1 ns and 31 ns, 100 ps edges, 500 ohm bridge
* output and 15 fF of wiring
VSH shs 0 pwl(0 0 1n 0 1.1n {vdd} 13.5n {vdd} 13.6n 0 31n 0 31.1n {vdd} 43.5n {vdd} 43.6n 0)
RSH shs share 500
CSH share 0 15f
* bottom plates: VREF/2; the MSB groups step at 20 ns
VBC bc 0 {vref/2}
VB4P b4ps 0 pwl(0 {vref/2} 20n {vref/2} 20.1n {vref/2 - db})
VB4N b4ns 0 pwl(0 {vref/2} 20n {vref/2} 20.1n {vref/2 + db})
RB4P b4ps bp4 750
RB3P bc bp3 1.5k
RB2P bc bp2 3k
RB1P bc bp1 6k
RB0P bc bp0 12k
RBDP bc bpd 12k
RB4N b4ns bn4 750
RB3N bc bn3 1.5k
RB2N bc bn2 3k
RB1N bc bn1 6k
RB0N bc bn0 12k
RBDN bc bnd 12k
VDR dr 0 {vref}
RDTP 0 dtp 12k
RDTN dr dtn 12k
XDAC topp topn bpd bp4 bp3 bp2 bp1 bp0 bnd bn4 bn3 bn2 bn1 bn0 dtp dtn 0 lumas_cdac
XC topp topn intp intn vcm share 0 0 outp outn vdda 0 lumas_core
VREF vref 0 {vref}
VIN vin 0 {vref/2}
XS vin vin bpd bp4 bp3 bp2 bp1 bp0 bnd bn4 bn3 bn2 bn1 bn0 topp topn vcm 0 0 vref vdda 0
+ lumas_sampler
* estimated loads: the route from the arrays to the core
CTP topp 0 3f
CTN topn 0 3f
COP outp 0 20f
CON outn 0 20f

.ic v(topp)={vcm_top + vt0/2} v(topn)={vcm_top - vt0/2}
+ v(intp)={vcm_int + vi0/2} v(intn)={vcm_int - vi0/2}

.control
tran 20p 47n
let vt = v(topp) - v(topn)
let vi = v(intp) - v(intn)
meas tran vt1 find vt at=0.9n
meas tran vi1 find vi at=0.9n
meas tran vj1 find vi at=15.6n
meas tran vt2 find vt at=30.9n
meas tran vi2 find vi at=30.9n
meas tran vj2 find vi at=45.6n
meas tran vt19 find vt at=19.9n
meas tran vb0 find v(b4ns) at=19.9n
meas tran vb1 find v(b4ns) at=30.9n
let x1 = vt1 - vi1
let x2 = vt2 - vi2
let a = ((vj1 - vi1) - (vj2 - vi2))/(x1 - x2)
let delta_mv = 1e3*((vj1 - vi1) - a*x1)
let pole = 1 - 3*a
* one input LSB (56.25 mV) on TOP: the MSB step moves TOP by
* 2 db C4/C_top with C4 half the array, so C_arr/C_top = |step|/db
let lsb_top_mv = 56.25*abs(vt2 - vt19)/(vb1 - vb0)
let delta_lsb = abs(delta_mv)/lsb_top_mv
let share_x1_mv = 1e3*x1
let share_x2_mv = 1e3*x2
print share_x1_mv share_x2_mv
print a pole
print delta_mv delta_lsb lsb_top_mv
.endc
.end
