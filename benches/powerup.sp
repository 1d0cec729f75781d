* ============================================================================
* powerup.sp: first wake after power-up
* ============================================================================
* no row (`signoff run` leaves it out): the wait after power-up before PD may
* first fall (datasheet sections 3 and 5)
.param t_up=50n t_rst=60n t_wait=5u code_in=8.3
* no spaces: signoff's check that a deck uses a swept parameter reads an
* expression after '=' only up to its first space
.param t_rel={12.5n+25n*ceil((t_up+t_wait-12.5n)/25n)+0.3n}
.param tck0=12.5n
.include numerics.inc
.include ../cells/lumas_adc.spice
.include ctrl_cosim.inc

* supplies and reference from zero over t_up; VREF through the user's
* buffer, 100 ohm; VCM then charges from VREF through its divider (200 kohm
* at tt) into its MIM, the top plates and the integrators
VDDA vdda 0 pwl(0 0 {t_up} {vdd})
VREFS vrefs 0 pwl(0 0 {t_up} {vref})
RREF vrefs vref 100
VCLK clk 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
* RST_N 10 ns after the supplies are up; PD high from power-up, released
* 0.3 ns after the first rising CLK edge t_wait after the supplies (the wake
* row's slower release)
VRST rst_n 0 pwl(0 0 {t_rst} 0 {t_rst + 100p} {vddd})
VPD pd 0 pwl(0 {vddd} {t_rel} {vddd} {t_rel + 100p} 0)
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
* input at code_in (8.3: plain SAR code 8) through 1 kohm a side, there from
* the start
VINPS vinps 0 {vref/2 + (code_in - 15.5)*vref/32}
VINNS vinns 0 {vref/2 - (code_in - 15.5)*vref/32}
RINP vinps vinp 1k
RINN vinns vinn 1k

XADC vinp vinn vref track topsw share clear clkc en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 outp outn vdda 0 lumas_adc
* the controller's outputs at VDDD from the start (d_cosim's bridges)
XCTL clk rst_n pd ns dither outp outn track topsw share clear clkc en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0
+ dout4 dout3 dout2 dout1 dout0 dvalid xseen lumas_ctrl_cosim
* measurement only: the output code as a number (not part of the IP)
BCODE code 0 V = 16*(v(dout4) > {vddd/2}) + 8*(v(dout3) > {vddd/2}) + 4*(v(dout2) > {vddd/2}) + 2*(v(dout1) > {vddd/2}) + (v(dout0) > {vddd/2})

* to 300 ns (12 cycles) past the release: time for the first DVALID
.csparam t_up={t_up} t_rel={t_rel}
.tran 1n {t_rel + 300n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup.dat v(xadc.vcm) v(code) v(dvalid) v(pd) v(xseen)
* levels: VDDD from the clock; VCM's divider level, 13/18 of VREF at the pin
* at the release
meas tran vddd_lvl max v(clk) from=0 to=100n
meas tran vref_lvl find v(vref) at=$&t_rel
let vdh = vddd_lvl / 2
let vcm_set = 13/18 * vref_lvl
let vcm_set_mv = vcm_set * 1e3
echo "vcm_set_mv = $&vcm_set_mv"
* vcm_mv_DT: VCM DT ns after the supplies are up (30, 105 and 255 ns: the
* releases at 80, 155 and 305 ns from zero)
foreach dt 30 105 255 500 1000 2000 3000 4000
  let tm = t_up + $dt * 1e-9
  if tm < t_rel
    meas tran vcm_at find v(xadc.vcm) at=$&tm
    let vcm_mv = vcm_at * 1e3
    echo "vcm_mv_$dt = $&vcm_mv"
  end
end
meas tran vcm_rel find v(xadc.vcm) at=$&t_rel
let vcm_rel_mv = vcm_rel * 1e3
let vcm_short_mv = (vcm_set - vcm_rel) * 1e3
echo "vcm_release_mv = $&vcm_rel_mv"
echo "vcm_short_at_release_mv = $&vcm_short_mv"
* times after the supplies are up at which VCM comes within 10 and 1 mV of
* that level, preset and checked (a failed .meas keeps its old value)
let v10 = vcm_set - 10e-3
let v1 = vcm_set - 1e-3
let t10 = 1
let t1 = 1
meas tran t10 when v(xadc.vcm)=$&v10 rise=1
meas tran t1 when v(xadc.vcm)=$&v1 rise=1
if t10 < t_rel
  let t10_us = (t10 - t_up) * 1e6
  echo "vcm_within_10mv_us = $&t10_us"
end
if t1 < t_rel
  let t1_us = (t1 - t_up) * 1e6
  echo "vcm_within_1mv_us = $&t1_us"
end
* the first code after the release and the cycles to it; none where the
* controller saw an unknown input (XSEEN) or gave a DVALID before the release
meas tran xseen_max max v(xseen)
let tdv = 1
meas tran tdv when v(dvalid)=$&vdh rise=1
* (lt and gt: '<' and '>' inside a let are redirections)
let ok = (xseen_max lt vdh) * (tdv gt t_rel) * (tdv lt t_rel + 300e-9)
if ok
  let tcode = tdv + 5e-9
  meas tran first_code find v(code) at=$&tcode
  let cycles = (tdv - t_rel) / 25e-9
  let wait_us = (t_rel - t_up) * 1e6
  echo "release_after_supplies_us = $&wait_us"
  echo "first_code = $&first_code"
  echo "first_code_cycles = $&cycles"
else
  echo "powerup: XSEEN rose, or no DVALID within 300 ns after the release alone; no figure"
end
.endc
