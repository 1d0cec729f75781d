* ============================================================================
* demo.sp: -3 dBFS sine, 16 conversions, for make demo
* ============================================================================
* no row: `make demo` runs it with `signoff sim`; tools/demo.py reads codes.dat
* (each code paired with the input at its own sampling instant, as in
* benches/codes.py) and feeds those inputs to the model.
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0

* -3 dBFS: 0.637 V peak differential about VREF/2; fin = fs/16 = 312.5 kHz,
* one period in the 16 conversions (outside the 40 kHz band: it shows the
* codes following the input, not the SNDR). Sampling instants 150 ns + k 200
* ns: phases 16.9 + k 22.5 degrees, none at a zero crossing.
.param apk={0.7071*vref}
VINPS vinps 0 sin({vref/2} {apk/2} 312.5k 0 0 0)
VINNS vinns 0 sin({vref/2} {-apk/2} 312.5k 0 0 0)
VPD pd 0 0

* the 16th DVALID at 3.2875 us
.tran 1n 3.35u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen)
* the 16th DVALID, preset and checked (a failed .meas keeps its old value)
meas tran vddd_lvl max v(clk) from=0 to=100n
let vdh = vddd_lvl / 2
let tdv16 = 1
meas tran tdv16 when v(dvalid)=$&vdh rise=16
if tdv16 < 3.35e-6
  let dvalid16_us = tdv16 * 1e6
  echo "dvalid16_us = $&dvalid16_us"
else
  echo "demo: fewer than 16 conversions; no figure"
end
.endc
