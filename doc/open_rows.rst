==========================
Rows not met: the attempts
==========================

A row of the specification that is not met stays in signoff/pending with its
best figure. This page gives, for each, the analysis and the attempts made,
each with the run that judged it. "Hand run" means the deck that
``signoff sim signoff/mdac.toml BENCH --corner C`` wrote, rerun with ngspice
after the one change named; the amplifier is the extracted drawn core in
every run.

1 gain_mismatch
===============

Limit: interstage gain error within -0.1% to +0.1% as mean and 3 sigma over
30 samples at tt. Best figure: -0.162% to -0.025% (mean -0.094%, 3 sigma
0.069%), whole ``signoff run signoff/mdac.toml`` of this landing.

Analysis
--------

The gain error is read from the charge that the next-stage copy holds after
its top plates open, as the specification's residue row requires. It has
four parts at tt, each found by a hand run of the gain deck:

- Capacitor mismatch. With only the capacitors drawn at random (8 seeds, a
  copy of the kit's MIM model with device mismatch off), the spread is
  0.024% at one sigma, 0.070% at 3 sigma. The plan's estimate is 0.021%.
  This part alone fills 70% of the band, so the mean must stay within
  +-0.03%.
- Finite gain and settling of this stage. The outputs read at 48.8 ns give
  -0.016% with the present switches. A phase 2 stretched to 74 ns showed
  that about 0.02% of the earlier figure was settling that had not ended.
- Device mismatch. With only the devices drawn at random, the spread was
  0.023% at one sigma with the 16 um equalising switch of the earlier cut
  and 0.010% without it (5 seeds).
- The next stage's own sampling. Its top-plate switch kicks this stage's
  outputs at the instant it opens, and the bottom-plate gates conduct
  differently on the two sides, which carry different voltages. With the
  copy's top-plate switch at 4, 8 and 16 um the gain error was -0.011%,
  -0.087% and -0.337%. A 4 um switch is too slow at ss (time constant near
  5 ns, see doc/failures.rst, "Next-stage copy slow at ss"), so this part is
  about -0.07% for a next stage built like this one.

With the last part at -0.07% and the capacitors at 0.070%, the row is out of
reach without a change of architecture: a next-stage top-plate switch with
a boosted gate, which would let a 4 um switch settle at ss, or larger Cs and
Cf, which would halve the capacitor part and slow the amplifier.

Attempts
--------

1. Equalising switch removed and top-plate switches cut from 16 um to 8 um
   (gain deck at tt, stage decks at ss and ff): mean gain error at tt
   -0.089%, device spread 0.007% (8 seeds). At ss the top plates settled
   too slowly: code_step 0.037% of span and residue_error 0.153%. Not
   kept.
2. Equalising switch removed, top-plate switches kept at 16 um (gain deck
   at tt, stage decks at ss and ff): mean -0.087%, device spread 0.010%,
   code_step 0.0155% at ss and 0.0030% at ff. Kept; the whole run of this
   landing gives the band above.
3. Amplifier and bias currents raised (bias resistor from 21 um to
   19 um, stage power from 1.64 to 1.85 mW, gain deck at tt): this stage's own output error fell
   from -0.016% to -0.003%, but the held residue only from -0.087% to
   -0.072%, because the next stage's kick is unchanged. Not kept: the
   gain stays out of the band, and the larger current takes headroom from
   the input pair, which has 32 mV at tt.
