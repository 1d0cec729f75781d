* ============================================================================
* powerdown.sp: VDDA current in power-down, clock running
* ============================================================================
* row powerdown_current: mean over 1 us from 1 us after PD is synchronised
* (PD high from t = 0); from a transient, not an operating point
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
VINPS vinps 0 {vref/2}
VINNS vinns 0 {vref/2}
VPD pd 0 {vddd}

.tran 1n 2.2u
.control
run
meas tran xseen_max max v(xseen)
meas tran ivdda_avg avg i(vdda) from=1.1u to=2.1u
meas tran iref_avg avg i(vrefs) from=1.1u to=2.1u
if xseen_max < 0.3
  let ivdda_ua = abs(ivdda_avg)*1e6
  let ivref_ua = abs(iref_avg)*1e6
  echo "ivdda_ua = $&ivdda_ua"
  echo "ivref_pd_ua = $&ivref_ua"
else
  echo "XSEEN rose (an unknown controller output): run void, no figure"
end
.endc
