* ============================================================================
* numerics.inc: tolerances and step of the converter decks
* ============================================================================
* the deck sets tck0, the first rise of its 40 MHz clock CLK
* tolerances: benches/converter.inc gives their history
.options reltol=1e-3 xtrtol=20 rshunt=1e12
* step through each decision: a 1.5 GHz burst on a dummy 1 pF holds the
* step near 30 ps for 2 ns from every CLK rise (benches/mismatch.sp's; CLKC
* rises 0.2 ns after CLK). Without it the step grew to 1 ns through the
* latch's regeneration, and decisions within 0.08 LSB of a threshold came
* out inverted: 16 of 137 codes of the sine deck at ff_hot (notes/failures.md)
.func tburst() {time - tck0 - 25n*floor((time - tck0)/25n)}
.func fburst() {u(tburst())*u(2n - tburst())*pwr(sin(pi*tburst()/2n), 2)}
BSTEP hstep 0 V = fburst()*sin(2*pi*1.5g*time)
CSTEP hstep 0 1p
