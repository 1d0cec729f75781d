* ============================================================================
* sine.sp: -3 dBFS sine, 8 + 128 conversions
* ============================================================================
* rows convert_typical, convert_corners: err_rms_lsb (benches/codes.py sine),
* each code paired with the input at its own sampling instant
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0

* -3 dBFS: 0.637 V peak differential about VREF/2; fin = fs/128 = 39.0625 kHz,
* starting at the first frame's sampling instant region (phase does not matter
* for a one-period record)
.param apk={0.7071*vref}
VINPS vinps 0 sin({vref/2} {apk/2} 39.0625k 0 0 0)
VINNS vinns 0 sin({vref/2} {-apk/2} 39.0625k 0 0 0)
VPD pd 0 0

.tran 1n 27.5u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen)
.endc
