* ============================================================================
* powerdown.sp: VDDA current in power-down, clock running
* ============================================================================
* row powerdown_current: mean over 0.5 us (20 clock cycles) from 1 us after
* PD is synchronised (PD high from t = 0); from a transient, not an operating
* point. At ff_hot the VDDA current's 0.2 us means fell 0.07% from 1.0 to
* 2.2 us and the reference's 0.5% (the VCM divider's decoupling, a 0.27 us
* time constant); this window read 0.4620 uA from VDDA and 1.558 uA from the
* reference, the old one to 2.1 us 0.4619 and 1.560 (2.2 us before, 1.65 us
* now).
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
VINPS vinps 0 {vref/2}
VINNS vinns 0 {vref/2}
VPD pd 0 {vddd}

.tran 1n 1.65u
.control
run
meas tran xseen_max max v(xseen)
meas tran ivdda_avg avg i(vdda) from=1.1u to=1.6u
meas tran iref_avg avg i(vrefs) from=1.1u to=1.6u
if xseen_max < 0.3
  let ivdda_ua = abs(ivdda_avg)*1e6
  let ivref_ua = abs(iref_avg)*1e6
  echo "ivdda_ua = $&ivdda_ua"
  echo "ivref_pd_ua = $&ivref_ua"
else
  echo "XSEEN rose (an unknown controller output): run void, no figure"
end
.endc
