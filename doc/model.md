<!-- ==========================================================================
     model.md: rules for the real-number model
     ========================================================================== -->
# The real-number model (not built yet)

`model/lumas_analog.sv` will be a real-number SystemVerilog model of the five
analog blocks at the controller's ports, written as the loop equations of the
architecture:

    y[n]   = Q(x[n] + p + g v[n] + e_cmp)          (5-bit quantiser, DAC levels D[k])
    r[n]   = x[n] - D[y[n]]
    v[n+1] = (1 - a) v[n] + a r[n] + delta

with every parameter taken from block runs that CI makes at the same corner:
a (shaper bench), g at the common modes the sine run shows (comparator
bench), the comparator's offset, the input pedestal p, the integrator step
delta, the cap weights, and noise from .noise estimates (said so). It serves
the logic bench, the spectra (sndr_model) and the 200-instance yield.

Rules for it, from the design reviews:

- R3: the model bench prints, with no row, the worst of eight tones from 1 to
  38 kHz and the 0.53 kHz figure, besides the row's 9.995 kHz tone.
- R5: it carries the input pedestal, the integrator step and g at the
  operating common modes; model_agreement runs noise-free from a cleared
  integrator on both sides.
- Second review, case 1: the DAC levels D[k] are not ideal weights. A
  transistor run of lumas_refdrv with the reference's source impedance reads
  the differential top-plate level at SHARE for every code k = 0..31, and the
  model uses those 32 levels, so that code-dependent reference droop (which
  the loop does not shape) reaches the SNDR figure. Their nonlinearity is
  budgeted at 0.01 LSB rms.
- The plan review, drawn core and model, D2: each of the 200 yield samples
  simulates its own mismatch draw (offset, g, capacitor ratios) in one short
  deck of about 10 CPU-s, then runs the model; no sigma is pasted from
  another run.
- The same review, D5: spectra use the SNDR row's coherent 2^16-point
  record at 9.995 kHz, yield included, with the window and the excluded bins
  stated (a 2^14-point record holds 32.75 cycles).
