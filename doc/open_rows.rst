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
30 samples at tt. Met since attempt 13: -0.0796% to +0.0331% (mean
-0.023%, 3 sigma 0.056%), whole ``signoff run signoff/mdac.toml`` on commit
9d95984. The rest of this section keeps the record of how it was reached.
Before the bootstrapped switch the figure was -0.183% to -0.009% (mean
-0.096%, 3 sigma 0.087%), whole run of the landing before. The same
design gave -0.162% to -0.025% in the run before, made on another machine
image. The comparator rows moved too, and the comparator bench of the
earlier commit, rerun here with 30 samples, gives the new comparator band
exactly (-25.0 to 24.9 mV), so the drawn samples differ between the two
images while the comparator does not. The gain bench of the earlier commit
was not rerun.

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

Bootstrapped top-plate switch
-----------------------------

A first cut of a top-plate switch with a bootstrapped gate (cell
top_switch on branch ``bootstrap``, not landed) replaced both this stage's
top-plate switches and the next-stage copy's. A 76 fF MIM capacitor is
charged to vdd while the switch is off and placed between vcm and the gate
while it is on, so the gate sits near vcm + 0.85 vdd (2.41 V at ss) and the
channel keeps about 0.9 V of overdrive at every corner. Hand runs of the
gain deck at tt with nominal devices and the copy's vnext from the ideal
source, each with one width of the switch in both the array and the copy,
give the two parts from the held residue and this stage's own output at
48.8 ns:

.. list-table::
   :header-rows: 1

   * - copy's switch
     - held residue
     - own output
     - copy's kick
   * - plain, 8 um (landed)
     - -0.091%
     - -0.016%
     - -0.075%
   * - bootstrapped, 0.5 um
     - -0.031%
     - -0.023%
     - -0.008%
   * - bootstrapped, 1 um
     - -0.045%
     - -0.023%
     - -0.022%
   * - bootstrapped, 2 um
     - -0.111%
     - -0.024%
     - -0.088%

4. Bootstrapped switches of 0.5 um in the array and the copy, the copy's
   vcmi from a second bias cell (gain bench, 30 samples at tt): band
   -0.098% to +0.023%, mean -0.038%, own part -0.028%. The row is met,
   but the switch's own bench shows the copy's time constant at ss at
   1.0 ns against 0.5 ns, and the gate edges overstress three devices
   (2.15 to 2.33 V against 1.98 V, see doc/failures.rst, "Bootstrap bottom
   plate pulled below ground"). Not landed.
5. The same with 1 um switches: time constant at ss 0.62 ns, and the kick
   grows to -0.022% at tt nominal, which puts the band near -0.11%. Not
   landed.
6. A 10 x 10 um bootstrap capacitor with 1 um switches: the boosted gate
   rises and the held residue falls from -0.045% to -0.068%. Not landed.
7. Second cut of the cell with 1 um switches (hand runs of the switch's
   own bench at ss and ff): the capacitor's bottom plate is cleared by a
   transistor on a copy of ph1e_b that falls about 0.6 ns late and rises
   at once, through two inverters of which the first pulls up weakly, and
   the gate discharge waits for the same copy. The bottom plate then dips
   only to -0.12 V. At ss the worst device sees 1.88 V and the time
   constants are 0.48 ns (copy) and 0.93 ns (summing nodes); at ff the
   pass pfet sees 2.03 V against 1.98 V, with 0.36 and 0.71 ns. A smaller
   bootstrap capacitor would lower the boosted gate at ff and needs a
   wider switch to hold the time constant at ss, which the kick then
   pays for. The gain runs of this cut were not made. Not landed.

Over these runs the kick times the copy's time constant stays near
0.008% ns: the channel charge for a given on-resistance is W L Cox Vov,
and g = mu Cox (W / L) Vov, so Q / g = L^2 / mu whatever the gate level.
Boosting the gate only stops the tt and ff corners from carrying the
charge that ss needs. The budget of a kick within 0.005% at a time
constant of 0.5 ns or less needs the split of the channel charge to
depend less on the signal, for example bottom-plate switches of the copy
whose conductance moves less with the output, and this stage's own part
must fall from about -0.023% too.

Flat bottom-plate switches
--------------------------

8. Third cut of the cell, the one now in the stage (its own bench at tt,
   ss and ff and at the fast_cold and slow_hot crossings): the pass pfet's
   pull-up and pull-down move to the late copy of ph1e_b, so the fast ph1e
   edge no longer lifts its gate over the boosted plate, and the gate
   discharge shrinks to 0.5 um so that it couples less charge into the
   gate as ph1e_b falls. Switches of 1.2 um lvt. Worst device 1.846,
   1.850 and 1.934 V at tt, ss and ff, 1.939 V at fast_cold; copy's time
   constant 0.389, 0.469 and 0.337 ns. With the landed bottom-plate
   switches of the copy and the array (nfet lvt 8 um, pfet 16 um), the
   gain bench's 30 samples at tt give -0.158% to -0.041% (nominal held
   -0.0965%, own part -0.025%): the kick is -0.071%, no smaller than with
   the plain 8 um switch. Not kept as it stands.
9. Reading the copy's plates at the turn-off edge of that run showed why:
   the switch's charge is the same on both sides, since both top plates
   sit at vnext, but the part of it that goes through the capacitors and
   the bottom-plate switch to the output depends on that switch's
   resistance, and a bottom-plate switch of nfet lvt 8 um and pfet 16 um
   has 247 ohm at 0.80 V and 467 ohm at 0.95 V, because the pfet barely
   conducts below 1 V. The top plates moved 2.5 mV apart during the
   turn-off, and the held residue lost 0.11 mV of 160 mV. A bottom-plate
   switch of nfet lvt 4 um and pfet lvt 32 x 0.35 um has 292 to 290 ohm
   over the same range and 295 to 363 ohm from 0.6 to 1.2 V (DC sweep at
   tt). With these in the copy and in the array's input switches, a
   hand run of the gain deck at tt gives a
   held residue of -0.0248% and an own part of -0.0291%: the kick is
   +0.004%, within the budget of +-0.005%. An nfet lvt 8 um and pfet lvt
   48 x 0.35 um switch cut the kick as well (held -0.0337%, own
   -0.0333%) but its gate and junctions load the outputs more. The gain
   bench's 30 samples at tt then give -0.111% to +0.051% (nominal held
   -0.0242%, own -0.0288%, spread 0.027% at one sigma). Kept.
10. This stage's own part at 48.8 ns is the amplifier's settling: the
    summing nodes still carry -17 uV at the end of phase 2 for a 160 mV
    residue, falling with about 3 ns, against 4.5 uV of finite gain. The
    amplifier's reference current from the bias cell raised by 1.2 and
    1.3 times (hand runs of the gain deck at tt) cut the own part to
    -0.0135% and -0.0096% and the held residue to -0.0096% and -0.0060%,
    but the ota bench then finds a stacked device short of its margin at
    ss and a dc gain of 74.5 and 70.0 dB at ff. Not kept: the current
    needs the amplifier redrawn with more headroom, which the slow-mode
    issue does once.
11. Cs and Cf of 12 x 12 um (0.29 pF each), which section 5 of the plan
    allows for noise, with the flat bottom-plate switches of attempt 9:
    the gain bench's 30 samples at tt give -0.0997% to +0.0476% (mean
    -0.026%, spread 0.0245% at one sigma; nominal held -0.0208% and own
    part -0.0251%). The row is met, with 0.0003% to spare at the lower
    end. The larger plates kick vcmi harder at the start of phase 1, and
    the output common mode at ss rose from 10.4 to 15.6 mV (hand runs of
    the gain deck at ss), past the 10 mV of output_cm. Kept, with
    attempt 12.
12. vcmi's decoupling from 1 pF to 5.4 pF (52 x 52 um MIM in the bias
    cell), the second trial of doc/failures.rst, "Larger vcmi capacitor
    held back", now that the copy's switch is bootstrapped: output common
    mode at ss 7.4 mV in the gain deck (3.9 pF gave 8.3 mV), gain error
    unchanged. Kept.
13. The whole ``signoff run signoff/mdac.toml`` of attempts 11 and 12
    gave a band of -0.1001% to +0.0472% and an output common-mode error
    of 12.2 mV at ff, growing over the first fifteen conversions of the
    stage bench. Hand runs of the stage deck at ff, each with one change
    back, found it in the flat bottom-plate switches: 9.4 mV with the
    array's input switches back to nfet lvt 8 um and pfet 16 um, 9.5 mV
    with the copy's back, 12.6 mV with 11 x 11 um capacitors, 12.7 mV
    with 2 um top-plate switches and 12.6 mV with vcmi's 1 pF. Half-size
    dummy pfets on the bottom plates (12.1 mV) and a pfet lvt of 24 um
    (11.1 mV) did not cure it. The array keeps its input switches of
    nfet lvt 8 um and pfet 16 um; the copy, which stands for the next
    stage's input, keeps the flat ones, since that is where a resistance
    that follows this stage's output turns into gain error. The top-plate
    switches go to 2 um lvt, which takes the summing nodes' time constant
    at ss from 0.99 to 0.68 ns and the copy's from 0.47 to 0.38 ns, with
    the worst device at 1.79 V at ss and 1.934 V at ff.

2 dc_gain at the fast_hot_low crossing (met)
============================================

Limit: open-loop DC gain of at least 80 dB over outputs of -0.25 to +0.25 V
a side. The crossing is ff devices, 1.71 V, 85 C, resistors and capacitors
low; it is run by ``make crossings``, outside CI. Best figure: 75.3 dB. At
tt, ss and ff the row is met (91.2, 91.6 and 82.2 dB).

Analysis
--------

A hand run of the crossing's ota deck that prints the gain at each point of
the sweep gives 84.6 dB with the outputs balanced, 81.5 dB at 0.15 V a side,
78.5 dB at 0.20 V and 75.3 dB at 0.24 V. The fall is the same at both ends
of the swing, so the NMOS cascodes at the low output and the PMOS cascodes
at the high output both run out of headroom together; at 85 C and 1.71 V
the booster loops (37 dB at tt) cannot make up for it. Moving either
reference helps one end and takes from the other or from the input pair.

Attempts
--------

Each is a hand run of the crossing's ota deck with the extracted core and
one change to its reference resistors.

1. refn 30 mV lower (R2 from 25 um to 21 um): 76.2 dB at 0.23 V a side;
   the input pair's margin falls from 66 to 39 mV here, and it has only
   32 mV at tt. Not kept.
2. refp 53 mV higher (R1 from 28.5 um to 24 um): 76.5 dB at 0.23 V a side;
   the PMOS loads' margin falls from 155 to 103 mV here, and at tt it has
   only 89 mV to give. Not kept.
3. Both together: 82.4 dB balanced and 74.8 dB at 0.25 V a side, no better
   at the ends. Not kept.

The row needs more loop gain at the ends of the swing: boosters with
cascoded loads, or longer cascodes, which is a redraw of the amplifier.

After the redraw for both modes the crossing still gave 78.19 dB
(``make crossings`` on commit 6a510e0). At its ends of the swing the PMOS
cascode on the high output had -90 mV of drain-source margin, since the
whole 180 mV of the lower supply comes out of the PMOS half, and the NMOS
boosters' mirror output kept only 138 mV, so those boosters' gain fell to
39 dB. Hand runs of the crossing's extracted deck with device sizes edited
in the netlist gave the figures below (1 uV sweep, gain at exactly 0.5 V a
side).

4. refp 53 or 100 mV higher: 76.7 and 73.4 dB, since the PMOS booster's
   output then reaches its ceiling near vcpb plus the magnitude of Vth. Not kept.
5. refn 30 mV lower: 79.1 dB, with the input pair's margin at 38 mV. Not
   kept.
6. MB5 widened so that vcpb rises: 76.7 dB, with MPA5 in triode. Not kept.
7. NMOS boosters' mirrors MNA8, MNA9, MNB8 and MNB9 from 6 to 12 um and
   MC1, MC2 from 64 to 80 um, drawn, with C1 and C2 removed so that the
   boosters keep their speed: 83.02 dB on the 10 uV bench grid, 80.77 dB
   on a 1 uV grid, and 88.5 dB at ff. Kept.
8. On top of attempt 7, MC3 and MC4 from 100 to 128 um with C3 and C4 at
   6 um: 83.33 dB, but the PMOS booster's margin at ff fell to 44.94 deg.
   Not kept.

The bench now sweeps in 1 uV steps (doc/failures.rst, "DC gain read
between points outside the swing"); ``make crossings`` on commit 770fa51
gives 80.8 dB at fast_hot_low and 89.8 to 96.0 dB at the other crossings.


3 Nominal gain error at the crossings (met)
===========================================

The crossing configuration also checks the four-conversion gain bench's
nominal gain error against 0.1%. Before the redraw it missed at slow_hot
(-0.124%). ``make crossings`` on commit 770fa51 gives -0.009% to +0.040%
over the five crossings, since the redrawn amplifier settles faster.

4 Output common mode at the slow_hot and fast_passives_high crossings
=====================================================================

Limit: the project's 10 mV for the output common mode in the four
conversions after reset, applied at the crossings by ``make crossings``.
Best figure: 15.9 mV at slow_hot (ss, 1.71 V, 85 C, resistors and
capacitors high). At tt, ss and ff the row is met (3.7, 7.7 and 3.9 mV).

Analysis
--------

The switched-capacitor CMFB converges to cmc - cmbias = vout_cm - vcm, so
the error is how far the replica's cmbias is from the control voltage that
the amplifier needs, plus the charge that the CMFB switches leave on the
control node. Over the crossings the error runs from -15.9 mV (slow_hot) to
+0.6 mV (slow_passives_low), a spread of 16.5 mV. The two ends differ in
temperature and in the resistors and capacitors; the replica copies the
tail and the input pair but not the reference resistors that set refn and
refp, and the runs here did not separate the two causes. The ota bench, which holds the
control node at cmbias with no switches, shows the replica's own error:
-0.8 mV at tt. The stage shows -3.7 mV at tt, so the switches add about
-3 mV.

Attempts
--------

Each changes the replica unit on ibias (MB16B, two fingers) in the
extracted netlist; hand runs of the gain deck at the crossings and at tt,
ss and ff.

1. 0.95 and 0.98 of a unit (fingers of 2.78 and 2.87 um): slow_hot -6.9
   and -1.3 mV, but slow_passives_low 13.2 and 21.3 mV. Not kept.
2. 0.93 of a unit (2.72 um): slow_hot -10.7 mV, slow_passives_low 7.9 mV.
   Not kept.
3. 0.935 of a unit (2.735 um), drawn and checked (DRC and LVS clean): the
   gain runs gave -9.7 to +9.2 mV over the crossings and -1.9 to 6.0 mV at
   tt, ss and ff, but the ota and noise benches then put the outputs 5.5
   and 8.1 mV above vcm at two crossings, past their 5 mV check, and those
   runs were void. Not kept: it trades the switch offset against a replica
   error.

A replica that also copies the reference resistors, or switches of the
CMFB with less charge on the control node, would narrow the spread; both
change the drawn core and were not tried here.

``make crossings`` on commit 770fa51, with the redrawn amplifier and the
replica at 5.57 um, gives 16.4 mV at slow_hot and 10.7 mV at
fast_passives_high, and 2.8 to 6.2 mV at the other three. Node readings of
hand runs of the crossing's gain deck (extracted) show where it comes from.

- Start-up. The bench's operating point leaves the summing nodes at
  0.113 V, and the first phase 1 pulls vcmi from 0.945 to 0.738 V, from
  which it recovers on its 5.4 pF in about 150 ns. Reset is released at
  100 ns, when vcmi is still 3.5 mV (tt), 10 mV (fast_passives_high) and
  16.5 mV (slow_hot) from its final value, so the CMFB is reset with the
  inputs low. The control node's own capacitance to ground then makes a
  move of cmc after reset move C2's charge by 1.2 to 1.5 times as much,
  and the CMFB closes only a fifth of the error each period: at slow_hot
  the conversions give -11.3, -16.4, -15.2 and -12.8 mV. With reset
  released at 400 ns they give 8.0, 6.5, 5.4 and 4.5 mV, and with the
  summing nodes started at vcmi 6.1 to 2.6 mV.
- The replica's static error, read in the ota bench's operating point with
  the CMFB's converged relation: 2.6, 3.1 and 3.1 mV at tt, ss and ff,
  1.9 to 4.8 mV at the crossings and 6.8 mV at slow_passives_low with
  85 C, which voids the noise bench there. Its terms are the loads' Vds
  (ya - rc is -13 to -26 mV, because MB14 and MB7 differ in width and in
  Vds), the tail's Vds against MB15's, and MB12's half unit of current
  into the core tail, which has no copy in the replica; the MB16B trim
  takes -4.4 to -8.7 mV off them, and so cancels the start-up error at
  tt, ss and ff.
- The CMFB switches' charge on the control node, about -2 mV.

4. C1 made equal to C2 (6.9 x 6.9 um): every crossing within 10 mV (worst
   8.2 mV at slow_hot), but this stage's own gain error at ss -0.127% and
   at slow_passives_low -0.141%. Not kept.
5. Attempt 4 with CMFB switches four times wider: slow_hot 9.2 mV, own
   gain error at ss -0.047%. Not kept.
6. MB16B at 5.44 um, in the extracted netlist: the replica's static error
   falls to -0.4 to 1.9 mV at the crossings and 3.3 mV at the noise
   bench's condition, and with reset released at 400 ns the gain bench
   gives 2.0 to 6.2 mV everywhere; with the bench's reset at 100 ns it
   gives 10.95 mV at ss and 21.7 mV at slow_hot. Not kept.

The fix needs the bench and the stage to start from a settled bias before
the CMFB's reset ends (a later release of rst_n, which doubles the gain
bench's time, or a start with the summing nodes at vcmi), together with
the trim of attempt 6.

5 booster_speed on the extracted amplifier
==========================================

The row holds the slower booster's unity-gain frequency at 1.5 times the
loop's, beta x GBW, or more, so that the booster doublet settles faster
than the loop. The redrawn schematic meets it at every corner (1.93, 2.15
and 1.55 at tt, ss and ff), but the extracted core gives 1.47, 1.70 and 1.15 in the
CI run of commit 59ef44c. The extraction lowers both
boosters' unity-gain frequency by about a quarter (N booster 252, 226 and
254 MHz in the schematic against 192, 175 and 191 MHz extracted, at tt,
ss and ff) while beta x GBW moves by under 1%. The boosters drive the
cascode gates gna, gnb, gpa and gpb, whose drawn tracks run the whole
length of the interdigitated cascode rows, and that wiring adds to the
booster's output capacitance, which sets its unity-gain frequency. At ff
the N booster is the slower, 1.15 times the loop.

Attempts
--------

The first three are schematic runs of the ota bench
(``signoff sim signoff/mdac.toml ota --corner C --schematic``); the rest
are extracted runs of the same bench after each change of the drawing.

1. Wider booster input pairs (MNA2/3, MNB2/3 to 20 um, MPA2/3, MPB2/3 to
   12 um) and smaller compensation (C1, C2 4.5 x 4.5 um, C3, C4 7.5 x
   7.5 um): the N booster at ff from 1.29 to 1.51 times the loop,
   schematic.
2. C1 and C2 to 4 x 4 um after the NMOS boosters' folded cascodes were
   widened to 20 um for their slow-mode margin: 1.47 to 1.55 at ff,
   schematic, booster margin 49 to 48 deg.
3. The booster currents raised with the core (booster tails 60 uA instead
   of 40): 1.93, 2.15 and 1.55 at tt, ss and ff, schematic.
4. Layout: each booster drawn as one compact block at the end of the
   cascode row that it drives, instead of across four or five rows, whose
   inner nets had carried 63 to 67 fF of wiring. The extracted PMOS
   booster's margin rose from 39.2 to 47.7 deg at ss.
5. Layout: the PMOS booster's mirror placed beside its cascodes, booster
   tracks lowest in their channels, units hung from the top of their row
   and the schematic's two-finger booster devices drawn as two-finger
   units: margin 52.7 deg at ss and 48.0 deg at ff extracted; the speed
   figures are those above.

6. The slow mode's switched capacitors C5 and C6 (section 6) drawn beside
   C1 and C2: 1.423, 1.654 and 1.118 at tt, ss and ff. Kept for the slow
   mode's margin.
7. NMOS boosters' mirrors from 6 to 12 um, MC1 and MC2 from 64 to 80 um,
   C1 and C2 removed (section 2, attempt 7): 1.502, 1.699 and 1.139.
   Kept.
8. C5 and C6 of 88 fF moved to the ends of the cascode row, so that the
   booster blocks keep their place beside the cascodes: 1.515, 1.699 and
   1.149 at tt, ss and ff (``signoff sim`` of the ota bench on commit
   770fa51, extracted). The row is met at tt and ss. Kept.

At ff the N booster is still the slower, 1.15 times the loop, and the
crossings give 1.14 (fast_hot_low), 1.30 (fast_cold) and 1.47
(slow_passives_low). What is left is the cascode gate wiring itself.
Shorter cascode rows (two rows of half the length for each cascode) or a
booster output stage with more current would raise it, and both change the
drawn core again. The NMOS boosters' margin (48.1 deg at ff) leaves little
room for a faster booster without a faster core second pole.

6 slow_boost_phase_margin at ff on the extracted amplifier (met)
=================================================================

In the slow mode the NMOS boosters' loop kept 49.5 deg at ff on the
schematic but 44.92 deg on the extraction (50.6 and 57.7 deg at tt and
ss), against 45 deg (ota_slow bench, ``signoff sim signoff/mdac.toml
ota_slow --corner ff`` on commit 2e5026a). The PMOS boosters kept 63.8
deg. The extraction adds the same cascode-gate and inner-net wiring as in
section 5, and in the slow mode the booster's poles scale with its
current, so the fast mode's layout fixes carry over only in part.

Attempts
--------

1. Capacitance added on gna and gnb in a hand run of the extracted ota_slow
   deck at ff (ideal capacitors to ground): 0, 20, 40 and 60 fF gave
   44.9, 48.5, 51.5 and 54.0 deg, and the differential loop's margin fell
   from 87.2 to 86.8 deg.
2. C5 and C6, 4.5 x 4.5 um MIM (44 fF), switched onto gna and gnb by MSC1
   and MSC2 (nfet, 1 / 0.15 um, gate on slow), drawn beside C1 and C2 with
   their tracks highest in the cascode channel: 59.1, 57.8 and 52.6 deg at
   tt, ss and ff extracted. The row is met. In the fast mode the off
   switch, the two tracks and the wider row add about 5 fF to gna and gnb,
   and booster_speed falls from 1.465, 1.697 and 1.150 to 1.423, 1.654 and
   1.118 at tt, ss and ff (section 5). Kept.
3. The same with 0.5 um switches, whose gate and plate tracks may then run
   lowest in the channel: 1.418, 1.648 and 1.114, since every other track
   of the channel moves up and its drops grow longer. Not kept.

4. After C1 and C2 were removed for the DC gain (section 2, attempt 7),
   the NMOS booster's slow margin at ff fell to 46.6 deg. A hand run with
   40 fF more on gna and gnb gave 50.7 deg, so C5 and C6 went to 6.5 x
   6.5 um (88 fF) and to the ends of the cascode row (section 5, attempt
   8): 57.3, 57.8 and 51.4 deg at tt, ss and ff, and 51.4 to 58.5 deg at
   the crossings (``make crossings`` on commit 770fa51). Kept.

All runs are ``signoff sim signoff/mdac.toml BENCH --corner C`` on the
extracted core of each change.
