* ============================================================================
* power.sp: VDDA and reference power at 5 MS/s
* ============================================================================
* row power_typical: -3 dBFS sine, 16 conversions after two; VDDD not counted
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
.param apk={0.7071*vref}
VINPS vinps 0 sin({vref/2} {apk/2} 39.0625k 0 0 0)
VINNS vinns 0 sin({vref/2} {-apk/2} 39.0625k 0 0 0)
VPD pd 0 0

* first frame starts near 140 ns; conversions 3 to 18 span 0.5 to 3.7 us
.tran 1n 3.75u
.control
run
meas tran xseen_max max v(xseen)
meas tran ivdda_avg avg i(vdda) from=0.5u to=3.7u
meas tran iref_avg avg i(vrefs) from=0.5u to=3.7u
meas tran vdd_lvl find v(vdda) at=1u
meas tran vref_lvl find v(vrefs) at=1u
* the window must hold 16 conversions: a converter that stops draws less, so
* the 16th DVALID after 0.5 us is preset to 1 s (no event of the run) and
* checked (a failed .meas keeps its old value)
meas tran vddd_lvl max v(clk) from=0 to=100n
let vdh = vddd_lvl/2
let tdv16 = 1
meas tran tdv16 when v(dvalid)=$&vdh rise=16 td=0.5u
if tdv16 > 3.7e-6
  echo "power: fewer than 16 conversions from 0.5 to 3.7 us; no figure"
else
if xseen_max < 0.3
  let vdda_uw = abs(ivdda_avg)*vdd_lvl*1e6
  let vref_uw = abs(iref_avg)*vref_lvl*1e6
  let total_uw = vdda_uw + vref_uw
  echo "vdda_uw = $&vdda_uw"
  echo "vref_uw = $&vref_uw"
  echo "total_uw = $&total_uw"
else
  echo "XSEEN rose (an unknown controller output): run void, no figure"
end
end
.endc
