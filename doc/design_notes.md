# Design notes

Each design failure met while building the converter is kept here with its cause and its fix.
Figures name the run that made them. A run written as `sim BENCH CORNER` is
`signoff sim signoff/luzdriftsar.toml BENCH --corner CORNER` on the schematic.

## DAC and switches

- The sub-DAC bit drivers first drove the vrefn switch through an extra inverter, so in track
  both switches of s1 and s0 were off and the plates floated. Found on reading the netlist before
  the first run. The vrefn nfet and the vrefp pfet of a sub-DAC bit now share one gate, an
  inverter between vrefp and vrefn in effect.
- In the first `subdac` run the top plate started at 1.28 V instead of 0.9 V. The bench's
  stand-in for the auto-zero loop was a 0.42 um nfet, which with 0.9 V on its source and body
  effect hardly conducted, so top was never set. It is now 20 um wide. The run at default
  tolerances then gave 0.0545 LSB against 0.0583 LSB at reltol 1e-6, so the bench runs at
  reltol 1e-5 (54 s of CPU, `sim subdac tt`).

- The regular-threshold sampling gates nearly turned off at mid-rail at ss_cold, where 1.7 V and
  -20 C leave them 0.8 V of drive. `sim switches ss_cold` read b7's gate at 42.1 kOhm at 0.93 V
  (68.6 kOhm for b6, 162 kOhm for the minimum gates of b3 to b0), so the b7 plate settled with a
  time constant of 108 ns, and 500 ns after a step of vin the plates were still 12 mV to 16 mV
  off when az fell. That was most of the 17 LSB by which `levels` missed at ss_cold, with 505
  read as 520 after 690. The gates are now nfet_01v8_lvt at the same width and
  pfet_01v8_lvt at 0.35 um, 2.3 times as wide. b7 peaks at 1.01 kOhm at 0.89 V at ss_cold,
  0.46 kOhm at tt and 0.33 kOhm at ff_hot, and the largest plate time constant over every bit
  and level is 3.5 ns, 1.3 ns and 0.9 ns (`sim switches`, each corner, commit 81c52aa).
- The low-threshold gates leak more when off, so `switches` also holds every plate on vrefp and
  then on vrefn with the gates off and sweeps vin over 0.39 V to 1.41 V. In the trials a plate is
  held by its reference switch, so what the gates leak from vin moves it only by that switch's
  drop. The plates' shift, referred to the input, is at most 5.4e-6 LSB at the corners and
  2.8e-4 LSB with ff at 1.7 V and 70 C, where the gates leak 1.7 nA in all (row `hold_leakage`,
  at most 0.1 LSB, and `make crossings`).

## Whole-converter simulation time

- The first `levels` run at tt had not finished 8 conversions after 20 minutes. A 1.5 us
  piece took 230 s of CPU, with 32,000 time points. Two causes: the package (2 nH and 1 pF a
  pin) rings after every clock edge, because the clock pin's return current bounces vss and
  the references with it, and XSPICE lowers trtol to 1 once the d_cosim logic is in the deck.
  Removing the references' inductance (as an experiment only) gave 2,800 time points a us,
  which located the ringing. The package stays as specified. The configuration sets
  `method=gear` and `set xtrtol=7` (the usual trtol), and the benches use a 5 ns largest step,
  which brought 1 us of conversion to about 33 s of CPU. transfer runs its 33 levels as four
  decks of one thread each, side by side.
- The second release's CI took 92 minutes. We cut the `levels` deck of `sim levels tt` to its
  first 4.6 us and ran it with `rusage all`, one thread, each change as an experiment on a copy.
  As it stands it took 210 s and 14,230 accepted time points, about 400 a clock cycle even in
  track. vss rings by +-7 mV at about 3 GHz for 5 ns after every clock edge, and vrefp and vrefn
  move with it to within 0.3 mV, so the whole chip bounces against the board. The tank is the
  four pins' inductance in parallel against the pads' 1 pF each to the board, and the package's
  1 ohm a pin hardly damps it. Replacing an inductance by 1 mOhm gave 4,781 points with the
  references' (71 s), 5,933 with vss's (78 s) and 143 s with vdd's. A 6 ohm series resistor on
  every reference decoupling device left 13,974 points, because the decoupling does not see a
  common-mode bounce, and returning the pads' capacitance to vss gave 8,892 to 10,845 points.
  No change to the circuit removes the mode, and the package stays as specified.
- A full `sim levels tt` on an interim netlist of the common-mode loop work took 870 s of user
  time with four other simulations on the eight cores, against 2,119 s to 2,293 s with the
  second release's netlists in the runs of the run-time table below, which had more simulations
  side by side. The sign-off run therefore shortens its
  sweeps: transfer converts 17 of the 33 levels (every other one, ends included) and
  `make transfer-full` all 33, wakeup makes one awake conversion before the first power-down
  instead of two (it reads only the conversions after each release), and offset searches a
  narrow window around the trip that the preamplifier's output predicts before falling back
  to the wide one, 8 transient runs a sample instead of 12. Run side by side on three tt samples,
  the old and the new search gave the same offsets to within 0.023 mV, inside the 0.05 mV
  interval of either. No row left CI, and the CI run of commit af68352 took 980 s of wall time
  on 8 cores (see Run times).

- `.option klu` in the whole-converter decks and in `wakeup`: the first 7.1 us of the levels
  deck at tt took 237 s of user time against 296 s with the default solver, run side by side on
  the netlists of commit 0db5201, with the same codes. The operating point needed dynamic gmin
  stepping, which ngspice does by itself. `.noise` decks keep the default solver.

## Comparator

- The first `transfer` run at tt ended 2 LSB off after the end-point fit, from three codes
  (321 read as 319, 416 as 415, 447 as 448). Each came from a trial that followed one with 30 to
  60 LSB of the other sign, so the preamplifier had not recovered within the 62 ns before the
  latch. The first stage had 375 kOhm loads and a 6 uA tail, a pole near 15 ns and saturation.
  It now runs 16 uA into 140 kOhm with a 16 um pair, which moves the pole near 6 ns at the same
  output level. The next `transfer` run at tt gave 0.0075 LSB.
- With that first stage the .op of `noise` and `az_loop` at ss_cold landed in the preamplifier's
  state with the input pair off (top and cref at 1.21 V, both outputs at 1.64 V), because with the
  second-stage pair off nothing sinks current at the outputs and the common-mode loop cannot act.
  A 2 uA bleeder on each output, mirrored from ibias, gives that loop something to regulate
  against. The .op then found the auto-zero state.
- The faster first stage raised the auto-zero loop's unity-gain frequency to 32 MHz and left
  54 degrees of phase margin at ss_cold. The auto-zero shunt went from 600 kOhm to 300 kOhm, which
  gave 63.6 degrees at ss_cold, 103 at tt and 104 at ff_hot (`sim az_loop`, each corner).
- `levels` at ss_cold missed by 16.5 LSB, with codes off by 1 to 14 after every change of level.
  The `restore` bench showed why: 400 ns after vin rises by 0.98 V, 24 mV is left on top at
  ss_cold, against 0.15 mV at tt. The second stage has current-source loads under common-mode
  feedback, so only half its tail (about 9 uA at ss_cold, where ibias is 1.53 uA) slews the
  5.1 pC. This was the first attempt at the row (a faster first stage and output bleeders), and
  it did not touch the cause. Doubling the tail would pass the 150 uW active-power limit, so the
  next attempt is a class-AB second stage or a boost of the tail during the first track cycles.

- The second-stage tail was in triode with the first-stage outputs at 0.69 V. The first-stage
  loads were raised to 375 kOhm.
- The common-mode mirror ratio came out 4.3 instead of 6, from narrow-width and drain-voltage
  effects between a 2 um diode and a 12 um load. Tails and loads are now repeated 2/2 unit
  devices, which left 18 mV of common-mode error.
- Breaking one feedback path of the auto-zero loop read 0 dB of loop gain, because the cref side
  of the loop absorbed the injection. `az_loop` now injects a differential current into both
  paths in two runs and takes the return ratio from the 2 x 2 impedance matrix.
- A floating latch clock in the first `az_loop` deck made the matrix singular, and the operating
  point silently became a transient one. The latch clock is now driven through a buf_2.
- An nfet-only shunt switch was off at tt (body effect, with its nodes at 1.09 V) and a
  pfet-only one was off at ss_cold. The shunt switch is a transmission gate.
- The shunt changes the first-stage gain between auto-zero and the trials, so part of the second
  stage's offset is not stored (about 0.09 of it). The shunt was weakened to 600 kOhm and the
  second-stage gm lowered, which keeps the phase margin at 82 degrees or more. Without the shunt,
  ss_cold had 50.5 degrees. The offset row is not met yet (see signoff/pending).
- The preamplifier's operating point has a second solution with top and cref near 1.4 V and the
  input pair off. The .ac and .noise benches set nodes, and the offset bench starts from reset.
  In the converter, power-down and rst start every run from top and cref on vrefn, which leaves
  that state, but the preamplifier itself still needs a fix against it.
- A 1 x 2 um second-stage pair lost tail headroom at ss_cold and landed in that wrong operating
  point. It was put back to 2 x 1 um.

- The offset row misses at ff_hot in the CI run: sigma 0.97 mV over the 21 samples that tripped
  (mean -0.67 mV), and 9 samples that never tripped within the bench's 3 mV ramp, against sigma
  0.40 mV at tt and 0.28 mV at ss_cold. The cause is not found yet. The likely one is the gain
  change of the first stage between auto-zero and the trials, which leaves part of the second
  stage's offset unstored and is largest where the first-stage gain is lowest. The ramp of the
  bench also needs a wider window to measure such samples at all.
- The noise row misses at ff_hot (0.43 mV rms against 0.35 mV). The noise sampled by auto-zero
  (0.30 mV) dominates. The faster first stage took tt from 0.335 mV to 0.309 mV but left ff_hot
  where it was.

## Preamplifier, second release

A run written as `sim BENCH CORNER` below is on the extracted DAC array unless it says otherwise.
The redesign keeps the topology of the first release. Its changes are listed in the order in which
the faults were found.

- An .op of the noise deck at ss_cold, with every device shown, found both tails in triode, not
  only the ff_hot input pair. The first-stage tail had 0.126 V across it (Vdsat 0.178 V, 9.9 uA
  instead of 12.2 uA) and the second-stage tail 0.066 V (13.5 uA instead of 18 uA), because the
  first-stage outputs sat at 0.755 V. Half of the ss_cold restore miss came from this. The pfet
  tail and pbias units are now 4/2 (Vdsat 0.13 V at ss_cold) and the input pair lvt 48/0.5 in
  weak inversion (|Vgs| 0.62 V at ss_cold instead of 0.74 V).
- The first-stage outputs followed the beta multiplier's current times the load resistors, which
  tracks the thermal voltage, so at ff_hot they rose to 1.30 V and put the input pair in triode
  (design review R2). The load is now 46 kOhm in series with a diode of four lvt nfets, which
  tracks the second stage's Vgs. The outputs sit at 1.00 V, 1.06 V and 1.12 V at ss_cold, tt and
  ff_hot, and the second-stage tail keeps 0.26 V to 0.40 V. With the second-stage load raised
  from 75 kOhm to 150 kOhm, the trial-phase gain in `noise` is 56.4, 56.9 and 51.0 at tt, ss_cold
  and ff_hot, against 72, 60 and 18 before. At ff_hot with 1.7 V it is 37.2 (`signoff sim
  signoff/luzdriftsar.toml noise --corner ff_hot --at vdd=1.7`), which puts the spread over the
  corners and that crossing at 1.53, just over the factor of 1.5 aimed at. A 56 kOhm load left
  the pair in triode again at that crossing (gain 16.9, noise 0.408 mV), and 40 kOhm gave
  0.316 mV against 0.323 mV at 46 kOhm.
- The auto-zero switches were 0.15 um regular devices, and at ss_cold both halves were below
  threshold at mid-rail (nfet Vth 0.96 V with body effect, pfet 1.05 V, 0.87 V of drive), about
  70 kOhm each. The common-mode time constant of top was 420 ns, and the restore residue followed
  the common mode. They are lvt now, nfet 4/0.15 and pfet 8/0.35.
- cref was 5.29 pF against 5.14 pF on top, so every common-mode movement of the two left 3% of
  itself as a difference. With the extracted array top is 5.28 pF, and cref is 261 units.
- The vcm divider of 1/20 pfets carried a few nA at ss_cold and was kicked by 80 mV when the bias
  started, so vcm settled over microseconds. top read 0.780 V in `restore` at ss_cold against
  0.834 V from the .op. The divider uses 2/1 pfets now (about 60 nA) and settles within 0.5 us of
  rst falling.
- With the schematic array's wire loads removed, `az_loop` at ss_cold gave 43.4 deg on the first
  release's preamplifier. Above about 5 MHz the DAC plates pass the loop through to the
  bottom-plate switches and the 2 kOhm source, so the loop gain flattens near A1 gm2 Rb (Rb about
  9 kOhm) and crosses 0 dB near 90 MHz. The extracted array rolls that plateau off again. The
  second-stage pair is 2/1.25, which gives 63.5 deg at ss_cold (`sim az_loop ss_cold`).

### Restore, second attempt: a slew boost

The second attempt at the restore (the first was the faster first stage and the output bleeders
of the first release) was a slew boost that turns itself on from the large signal. A small lvt
nfet pair on the first-stage outputs, on its own 4 uA tail, feeds two nodes held near vdd by pfet
threshold sources of 1.5 times its balanced current. The excess, which appears once the second
stage is steered by more than about 0.1 V, is mirrored onto outp by 64 pfet and 40 nfet units.

- Sensing the first-stage branch currents left the down step at 0.20 mV at tt, because the
  pair's common source follows top down and the conducting side clips at the diode level. The
  boost senses the second stage's input instead.
- The pull-down path turned off slowly and overshot top by 0.8 mV for 100 ns. l=0.15 mirror
  units and a 1 uA sink on their gate node gave 0.045 mV and 0.036 mV at tt.
- 0.15 um pfet units leaked 0.24 uA into outp at ff_hot (0.5 mV of settled top minus cref). They
  are 0.25 um long in that variant.
- The boost units loaded outp with about 100 fF more than outn, which turned the trial phase's
  common-mode swing into a differential one. Dummy units on outn, and a detector on its own tail
  so that a boost can never exceed it, mended that.

On its own the variant met restore with margin (worst 0.0011 mV, 0.041 mV and 0.00007 mV at tt,
ss_cold and ff_hot), with 113.0, 62.8 and 105.8 deg of phase margin and 0.250, 0.226 and
0.277 mV of noise. In the converter `sim levels ss_cold` gave 263 LSB (levels 140, 330 and 690
read as 255, 496 and 768), and `sim active tt` did not finish within the bench's 30 minutes. In
the trial phase the outputs carry about 0.2 pF instead of the 5 pF of top and cref, so the boost,
sized for 5 pC, drove both outputs to one rail (1.44 V, then 0.09 V, in a sequence of top steps
on the preamplifier alone at ss_cold). The boost was taken out of the netlist. It is safe only
when gated off while az is low, which is a new switch and so a change of the architecture (see
the design review).

The third attempt is the netlist now in cells/preamp.spice, without the boost, where the tails
and the auto-zero switches are out of triode. `sim restore` leaves 0.050 mV and 0.510 mV after
the up and down steps at tt, 2.03 mV and 1.02 mV at ss_cold, and under 0.01 mV at ff_hot, against
0.098 mV. `sim levels` gives 0.003 LSB at tt, 0.87 LSB at ff_hot and 12.0 LSB at ss_cold, where
level 505 is read as 517 after level 690 (16.5 LSB in the first release). The restore and levels
at ss_cold stay in signoff/pending with these figures.

### Common-mode loop, output clamp and gain spread

- Once az opened, the second stage's output common-mode loop oscillated, because it was
  compensated by the 10 pF of top and cref. `cm_loop` injects a common-mode current into both
  outputs and then a current into cmfb, and solves the return ratio of the load pfets from the
  2 x 2 admittance matrix. On the earlier sizing it gave 81, 91 and 78 degrees in auto-zero but
  -14, -9 and -18 degrees in the trial phase at tt, ss_cold and ff_hot. In the trial phase the
  outputs carry about 50 fF of common-mode load, and the load pfets' overlap and
  transcapacitance to cmfb (about 90 fF) closed a local loop near unity with the CMFB pair.
- Cutting the loop's gm alone cannot serve both phases, because the trial phase would need about
  2 uS on 50 fF, which leaves the auto-zero common mode a time constant near 5 us on 10 pF. A
  1 pF MIM from sense to cmfb (Miller around the load pfets) and about 0.7 pF of MOS capacitance
  on cmfb set a local loop that crosses near 30 MHz. Both nodes are still for the differential
  signal. With one diode unit the extra capacitance put the cmfb pole next to the auto-zero
  crossing and `restore` at tt gave 0.68 mV after the up step, and 2 pF or 3 pF of Miller
  capacitance left top 10 mV to 230 mV short 1.8 us after reset. The CMFB branch now has three
  diode units on a 6 uA half tail, with the pair's tail split by 15 kOhm to halve its gm, and
  seven load units a side, so that the pair sits balanced and the output common mode lands on
  vcm. This costs 8 uA (active power 127.5 uW in CI af68352 against 112.6 uW).
  An .op of the noise decks of CI af68352 at tt, ss_cold and ff_hot puts the w=6 CMFB pair
  0.03 V to 0.08 V above threshold, so its half-tail units keep 0.23 V to 0.37 V against a Vdsat
  of 0.10 V to 0.15 V.
- At ff, 1.7 V, 70 C the input pair had 0.23 V across it, and its output conductance of
  12.8 uS against about 11 uS of load cut the gain to 37. With 40 kOhm first-stage loads the
  trial-phase gain in `noise` is 44 to 59 over the corners and crossings, a spread of 1.33, and
  noise stays at 0.31 mV or below.
- With the common mode stable, `trial_recovery` showed that the outputs now reach the rails in
  a full-scale trial: 1.16 LSB at ff_hot, where one output sits at 1.80 V with vdd at 1.9 V and
  the off lvt pfet of its auto-zero switch (gate at vdd) leaks about 160 nA onto cref, about
  3 mV in 110 ns. Two regular nfets in anti-parallel between outp and outn (1/0.15) now hold the
  outputs' difference to about one threshold. Below it they are off, hundreds of MOhm against
  the 150 kOhm loads. On copies of `trial_recovery` and `restore` with and without the clamp,
  run side by side on one netlist, the clamp took ff_hot from 1.16 LSB to 0.022 LSB and tt from
  0.074 LSB to 0.031 LSB, and moved restore by under 0.02 mV.
- The auto-zero level of top is now 0.836 V at ss_cold in `restore` (0.816 V before), and the
  lowest of the 30 ss_cold offset samples in CI af68352 starts at 0.821 V (0.799 V before).
- Trial-phase recovery within 50 ns is measured by `trial_recovery` on the real DAC, switches
  and latch. From the auto-zero state, code 1023 or code 0 is held for one trial and code 512
  then returns top to 0.2 LSB beyond the trip. The preamplifier's output 50 ns after that edge
  is compared with a run that holds code 512 throughout at the same input, and the difference is
  divided by the settled output per LSB. The bench stops if the residue pair or the full-scale
  steps do not show the array's attenuation, or if top returns more than 5 ns after the edge. On
  copies of the deck, a doubled residue and a moved edge were both stopped this way.
- On an interim netlist of the common-mode loop work, before the clamp, part of the recovery
  error (up to 0.26 LSB with ff at 1.7 V and 70 C) was ibias and pbias recovering from the
  return edge over about 27 ns through the gate-drain capacitance of the second-stage tail
  units, which the one-sided auto-zero shunt turns into a differential error.

### Open

- From top and cref at 1.4 V, the preamplifier leaves its second operating point in 0.2 us to
  1 us (up to over 3 us at ss_cold before), and the converter's sequence leaves it at every
  corner (`second_state`). Whether the second solution still exists is not shown.
- `levels` at ss_cold went from 12.0 LSB to 17.0 LSB with the new common-mode loop, before the
  output clamp and with it (16.98 LSB in CI af68352), with the high levels read 4 LSB low and
  level 505 read as 520. Short decks of the whole converter later traced it to the sampling
  gates and the vcm divider, not to the restore of top (see the fourth release's notes under
  DAC and switches and below).

### vcm and the sampled error, fourth release

- The pfet divider that sets vcm carried 58.6 nA at tt and 2.5 nA at ss_cold. A full-scale step
  of top kicked vcm by up to 95 mV through the CMFB pair's gate, and the common mode of top and
  cref, which follows vcm, drew current from vin through the array and the 2 kOhm source at
  sampling. The divider is now two pfet_01v8_lvt of 1/4, 0.42 uA at ss_cold, 1.26 uA at tt and
  2.4 uA at ff_hot. On a deck of the `sampled_error` sequence at ss_cold the step kicks vcm by
  4.9 mV at most, and vcm is within 0.07 mV of its level at every sampling edge.
- With 0.8 pF of lvt MOS decoupling from vcm to each rail as well, the kick fell to 1.3 mV but
  vcm came back more slowly (0.17 mV at the sampling edges), and the trial-phase margin of the
  common-mode loop fell from 63 to 62 degrees (`sim cm_loop`, each corner). The decoupling was
  taken out again.
- `sampled_error` (below) splits the sampled error into the plates' distance from vin at the
  pin and top - cref against its settled value. With the low-threshold gates and the new
  divider it gave 0.594 LSB at ss_cold, 0.077 LSB at tt, 0.040 LSB at ff_hot and 0.646 LSB with
  ff and passives high. At ss_cold 0.38 LSB of it was the drop across the 2 kOhm source: the
  common mode of top and cref was still settling with a time constant of about 91 ns, 2.2 mV
  high and falling at 35 mV/us 500 ns after the step, and that movement drew about 0.17 uA
  through the array. top - cref added 0.15 LSB. This is the first attempt at the
  `sampled_error` row (at most 0.25 LSB).
- The second attempt sped up the output common-mode loop in auto-zero, where it crossed at
  1.25 MHz at ss_cold, by lowering the CMFB pair's degeneration, with more capacitance on cmfb
  for the trial phase's margin. Each variant below was run with `signoff sim` of `cm_loop` and
  `sampled_error` on a copy of the netlists (the three corners and the three crossings of
  `make crossings`):

  | Degeneration, cmfb MOS cap | Sampled error, worst corner | Worst crossing | Trial-phase margin, lowest |
  |---|---|---|---|
  | 15 kOhm, 9/9 (first attempt) | 0.594 LSB, ss_cold | 0.646 LSB, ff passives high | 62.9 deg, ff passives high |
  | 10 kOhm, 9/9 | 0.356 LSB at ss_cold, the only corner run | not run | 59.9 deg at ff_hot |
  | 11 kOhm, 11/11 | 0.212 LSB, tt | 0.383 LSB, ff passives high | 62.1 deg |
  | 12 kOhm, 12/12 | 0.412 LSB, ff_hot | 0.727 LSB, ff passives high | 63.2 deg |
  | 10 kOhm, 10/10 (kept) | 0.247 LSB, tt | 0.340 LSB, ff passives high | 60.7 deg at ff_hot |
  | 9 kOhm, 10/10 | 0.328 LSB, tt | 0.396 LSB, ff passives high | 59.9 deg at ff_hot |
  | 9 kOhm, 11/11 | 0.454 LSB, tt | 0.538 LSB, ff passives high | 60.3 deg |

  The error is not monotonic in the crossing frequency, because the faster loop rings, and
  the value 500 ns after the step depends on where the ringing stands. The kept sizing gives
  0.247, 0.245 and 0.027 LSB at tt, ss_cold and ff_hot, and 0.340 LSB with ff and passives high.
- The third attempt shorted the degeneration with an az-gated transmission gate, so that the
  trial phase keeps its 15 kOhm. The auto-zero margin fell to 58, 43 and 31 degrees at ss_cold,
  tt and ff_hot, and the sampled error at ss_cold rose to 1.86 LSB. It was not kept.
- The sampled error with ff and passives high stays above 0.25 LSB after these three attempts.
  It is listed in signoff/pending with its best figure. The row holds at the three sign-off
  corners and the other crossings. A faster restore would need a common-mode path that the
  steady state does not carry, which is a change of the architecture.

## Drawn DAC array

The array is drawn by layout/dac_array.py (klayout.db) as a 16 x 20 core of 3 um x 3 um
cap_mim_m3_1 units inside a ring of 76 dummies on vss, 102.6 um x 110.8 um (11,368 um2). The
lower ten rows are the upper ten turned by 180 degrees, so every bit is point-symmetric about
the centre. The 64 sub-DAC units fill the four middle rows. Bit lines run on met2 under the met3
plates of their own row, so the plates shield them from the met4 top-plate straps. A run written
as `array run` is `signoff run signoff/dac_array.toml`.

- In the first extraction every bottom plate was its own net (333 nets against 14 in LVS). The
  met3 tabs of the bit-line taps were drawn on the wrong side of the track, so no via2 met met3.
  The sign was fixed.
- The first matched extraction gave 3.83 fF from sub to top, because the sub straps ran 4 um
  beside the top straps of the neighbouring rows, inside Magic's 8 um coupling halo. That
  coupling is in parallel with the terminating unit, about 0.4 LSB of step error by hand. The
  sub-DAC rows were moved to 6.2 um from the main rows, which left 0.78 fF from sub to top in
  the extraction.
- That gap put the top and sub straps 8.6 um apart, just beyond the halo, so the figure rested on
  the extractor's reach. Extracted with a halo of 30 um, sub to top was 2.34 fF and the array
  bench gave 0.211, 0.172 and 0.259 LSB at tt, ss_cold and ff_hot, and with a halo of 200 um
  2.37 fF and 0.215, 0.176 and 0.264 LSB (`python3 benches/array_halo.py GDS --halo 30` and
  `--halo 200` on the array of commit 86bbb64).
- A vss strap now runs midway in each of the two gaps, 4 um from the straps on either side, and
  reaches the ring through met3 under the sub join. Sub to top is 0.78 fF with the default halo
  and 0.80 fF with a halo of 200 um. The array run (`signoff run signoff/dac_array.toml`,
  commit 76fbefd) gives a step error of 0.033, 0.035 and 0.031 LSB at tt, ss_cold and ff_hot,
  and `make array-halo` (200 um, same commit) 0.024, 0.028 and 0.020 LSB.
- The shield also screens s1, s0 and st from the top straps (s1 from 0.12 fF to 0.08 fF), which
  raised the step error at tt from 0.022 to 0.033 LSB. The default extraction is the
  pessimistic one here.
- With the sub rows at the main row gap, the shield's met3 lands on the plates beside it and the
  extraction stops at the shorts, so the earlier planted fault (sub straps beside top) no longer
  reaches the array row. The planted layout fault is now `shield_floating`, in which the
  shield's via3 is left out. The array row catches it at 0.151 LSB at ff_hot (0.120 LSB at tt,
  0.095 LSB at ss_cold). A shield left out altogether is caught only by `make array-halo`.
- With the wider gap the strap fringe of sub went to the substrate, 14.8 fF in all. Plate wings
  of 0.6 um, which leave 0.8 um of bare field under a strap, brought it to 13.5 fF.
- s1, s0 and st then had 0.3 to 0.6 fF of direct coupling to top, and b0 was 0.89% heavy,
  because the top spine ran 0.16 um from the first column. It was moved 3 um away. The array
  bench then gave a step error of 0.099 LSB at tt, because the terminating unit had 20.13 fF
  against 20.60 fF for a main unit with its strap coupling. The terminating unit is now strapped
  like a main unit (20.82 fF), which gave 0.0037 LSB.
- Magic's rules found 1,887 capm.11 violations (MIM spacing to unrelated met3 under 1.34 um)
  where the KLayout deck had passed. The wings were narrowed to 0.5 um.
- The first `subdac` run at tt with the extracted array gave 0.185 LSB at the mid-scale step.
  The met2 bit lines then ran in channels between the rows, where they coupled to the top
  straps at 0.0025 fF/um and made b7 about 0.3 LSB light against the rest. The channels were
  removed and the bit lines moved under the plates, which also shrank the array from 15,273 um2
  to 11,368 um2. `subdac` at tt then gave 0.040 LSB.
- Moving the terminating unit's top connection onto its own wing was tried and reverted, since
  it made both steps worse (0.0387 and 0.0416 LSB at tt in the array run).
- The parasitic of sub is 12.2 fF, above the 10 fF that the sizing assumed. The remainder is the
  met4 strap's fringe over each sub unit, about 0.17 fF a unit, and strap width or position did
  not move it. The step rows hold with margin.

- benches/array.sp divided the mid-scale step error by the ratio under test instead of the LSB,
  which printed 0.040 LSB for 0.046 LSB. It now divides by a quarter of b0, as the step at every
  fourth code does, and reads 0.057 LSB at tt in the array run of commit 76fbefd.

The array run passes DRC in both decks, LVS (396 devices, 14 ports) and the array row. Its
figures, with the extracted top-plate parasitic of 33.3 fF and every main bit's weight within
0.12%, are in the README. The extracted netlist keeps each of the 396 units as its own device.
The planted fault `subdac_without_termination` now leaves out st in both the layout script and
the schematic generator, so LVS still matches and the converter's `subdac` row catches it
(0.92 LSB at tt on a patched copy).

## Power-down

- The first `powerdown` run at ff_hot drew 429 nA against 100 nA. Probes on each block's vdd in an
  .op of that deck gave 249 nA in dac_switches, 98 nA in latch and 72 nA in preamp, all
  subthreshold leakage of 0.15 um regular devices in the gates that hold the clamps. Those gates
  now use hvt pfets and 0.35 um nfets, and the latch tail switch is 4/0.35. The same .op then gave
  1.2 nA from vdd and under 0.1 nA from the references.

## Bias, header and references

- The first start-up of the beta multiplier latched on. A pfet kicked nb, with its gate pulled up
  by a copy of pb and down by a copy of nb, so the kick strengthened its own gate's pull-down and
  stayed on, with ibias at 6 uA and 16.9 uA from the supply. The kick is now an nfet from pb to nb
  whose gate a copy of the loop current pulls low. Its gate is set high again in power-down and
  lifted by a 32 fF MIM to vdd on a supply ramp, so the start-up draws no standing current.
- Regular-Vt pfets of 0.15 um leaked 22 to 27 nA/um at ff_hot, and two small ones that are off in
  power-down drew 45 nA. They are hvt devices now (0.5 nA), and the bias buffers use 0.5 um
  lengths.
- The vddl detector of logic_header tripped at 1.13 V at ss_cold. Resizing it (4/0.35 low-Vt pfet
  against a 0.42/8 nfet) raised that to 1.21 V, 1.46 V at tt and 1.70 V at ff_hot. A higher trip
  at ss_cold would bring the ff_hot trip within 80 mV of vdd, inside the clock-edge droop. rst
  also waits for an RC delay, so vddl is at the full rail when rst falls.
  That trip is a DC figure. After a power-down release vddl reaches 95% of vdd about 21 ns after
  pd falls, the detector output falls 31 ns to 43 ns after pd, and the RC delay adds 44 ns to
  52 ns. The `header` bench reads vddl at 1.000 of vdd when rst falls at tt, ss_cold, ff_hot and
  the three crossings, with rst 72 ns to 102 ns after pd (`signoff sim` of the header bench at
  each corner), so the detector was left as it is.
- The first header bench counted the excursion of rst below vdd from 0 V of supply and read
  0.38 V at tt. It now counts only above 0.9 V of supply, where the logic can act, and reads
  under 3 mV at every corner for 1 us and 10 us ramps with pd high.
- There is no reset on an absolute supply level. With pd low through a supply ramp, rst falls at
  0.90 V to 1.12 V of supply for a 10 us ramp and 1.32 V to 1.44 V for a 1 us ramp (`header`, six
  corners), so the datasheet requires pd high while the supply ramps.
- The vrefn decoupling uses pfets in accumulation (gate on vrefn, well and source and drain on
  vss), because an nfet gate at 0.4 V gives only 3.8 to 5.1 fF/um2 against 6.9 to 7.3 fF/um2.

## Benches

- ngspice's control language has no maxindex, and it reads `r$bit[index]` as an element of the
  variable bit, so the first `switches` deck printed whole vectors as its maxima. The deck copies
  each bit's vector first and walks it in a loop.
- `make crossings` read figures from run.log only, so it found none for a command bench such as
  `sampled_error`, whose figures are in command.log. It reads both now.
- `restore` read top - cref alone, 400 ns after steps to 0.41 V, 1.39 V and 0.59 V, where the
  sampling gates are strong, so it never saw the plates, and it passed the ss_cold cases that
  `levels` missed. `sampled_error` takes its place as a bench, and the restore deck stays only as the model's block run for the auto-zero time constant. It runs the DAC, the switches and the
  comparator under the converter's own sequence around each sampling edge: track and az rise at
  cycle 14, vin steps as done rises, az falls 500 ns later and track half a cycle after, and the
  main plates then hold the code of the level as after its last trial. The steps go into
  mid-scale from both ends of the range, and from the far end into the level where a plate's
  gate resistance times its capacitance peaks, which the bench reads from the `switches` deck run
  at its own corner. At each edge it prints the plates' weighted distance from vin at the pin
  (with vin at the array as part of it) and top - cref against its value after 3.8 us of track,
  both referred to the input through the attenuation that the trials show. The top - cref part
  is the old restore target.

- The first code read-out in ngspice's control language weighted each bit with
  `(bit_level > supply / 2)`, which returned the threshold, not 0 or 1, so the codes came out as
  fractions (10.8 for 12). The read-out now rounds bit_level / supply.
- The offset bench of the first release read 60 decisions a run on a ramp and missed every
  sample whose decision started high, because `meas ... when v(decision)=0.9 rise=1` finds
  nothing when the signal starts above the threshold (9 of 30 at ff_hot in CI). A staircase
  version with a latch in a known state showed a worse fault at ff_hot: a decision there also
  depends on the decisions before it. In sample 3 the coarse staircase tripped near +6 mV, while
  the fine one, started high, was high down to +6.6 mV, low from +6.6 mV to +6.0 mV and high again
  below, with no drift of top when the input was held. Any bench that reads many decisions in a
  run measures that history. The bench now makes one decision a run, timed as the first trial of
  a conversion (az falls at 20 ns, the input steps at 145 ns, the latch evaluates at 207.5 ns),
  from the auto-zero operating point. Two runs at +-12.8 mV at the bottom plate must decide
  opposite ways, or the sample fails, and nine halvings leave 0.05 mV. A first 1 mV run gives the
  coupling to top and the trial-phase gain, printed as `offset_gain`. A sample takes about 35 s
  of CPU against 97 s for the old bench on the same loaded machine.
- The old offset bench started from reset and gave the loop 1.2 us of auto-zero, where top had
  not reached the loop's own level, which creeps for microseconds (0.787 V at ss_cold 2 us after
  reset in `restore`, 0.91 V to 0.95 V in the auto-zero .op). Its passing ss_cold figure came
  from that unsettled state. The new bench starts from the .op, the state that repeated
  auto-zero phases move towards.
- In the noise bench a `save` placed before the latch's timing transient applied to the later
  .noise run too ("no data saved for Noise analysis"). The deck saves nothing now. The bench
  prints each part (`noise_trial_mv`, `noise_sampled_mv`, `noise_ktc_mv`, `noise_latch_mv`) and
  `trial_gain`. The latch part is a bounded estimate: a .noise of a copy of the latch's tail
  switch and input pair at the preamplifier's trial-phase output levels, integrated to 1/(2T),
  where T runs from the clock edge until an output has fallen 0.3 V, which is short, so the
  estimate is high.
- `second_state` starts the preamplifier with top and cref at 1.4 V and both outputs near vdd,
  under the converter's own power-down release, and compares top 1.5 us after rst falls with the
  same sequence from the ordinary power-down state (row `preamp_leaves_second_state`, within
  20 mV). With the first release's preamplifier the sequence left the state at every corner,
  because rst holds top and cref on vrefn in power-down. Started awake at ss_cold, that
  preamplifier left it only slowly (top at 1.01 V 1.5 us after release and 0.90 V after 6 us,
  against 0.786 V).
- `make levels` on a fresh clone stopped at signoff's 30-minute limit of a run (29 min of CPU),
  while four simulations of other blocks shared the machine. CI ran the same bench in 654 s to
  709 s. The levels bench now allows 45 minutes.

## Logic

- d_cosim silently did nothing when it could not open the Icarus image. ngspice lowers the case of
  the sim_args string, so a path with capitals failed, printed "Unable to open input file" and a
  warning of mismatched input counts, and still exited 0 with every output low. The benches give
  the image a link beside the deck and stop on those messages.
- d_cosim adds 1 ns to every output by default. The top level sets 100 ps, near a flip-flop's
  clock-to-output delay.
- Without input port buffers, the clock net's switching power went uncounted by OpenSTA, because a
  port drove it. Synthesis now puts buf_2 cells on the inputs, as the flow's port buffers, which
  added about 1.8 uW.
- Yosys first used lpflow isolation cells and gave each flip-flop its own reset inverter. The
  lpflow, probe and clk cells are excluded, and opt_merge runs after dfflibmap.
- `$isunknown` on a concatenation returned 1 in Icarus 13 with every bit known. The testbench uses
  a reduction XOR compared with 1'bx.
- The gate-level reset check 1 ns after an asynchronous reset came too early for unit-delay
  cells. It waits 5 ns.

## Model

The real-number model (model/luzdriftsar_model.sv) runs rtl/sar_ctrl.sv in Icarus and keeps the
charges of top and sub while they float. Its parameters come from block runs at the bench's own
corner and sample (model/model_params.py): each unit of the extracted array as ngspice
evaluates the kit's cap_mim_m3_1 with the run's seed, every wiring capacitor of the extraction,
and the comparator's offset and noise from the offset and noise decks run as they stand, with
their own mismatch switch dropped so that the header decides.

- The extraction leaves a node untied_substrate under the array, on which 303 fF of wiring
  capacitance ends (75 fF to b7, 44 fF to vss, 27 fF to top). Magic marks it floating, but
  signoff's netlister ties it to ground through 1 mOhm, so every transistor run grounds it. The
  model ties it to vss as well. Left floating, it would couple each bit line into top, b0 by
  about 6.6 fF x 27 fF / 303 fF = 0.6 fF, 3% of its unit.
- The first model read its switches at the step that changed them, so when az fell the charge on
  top was taken with the plates where the previous update had left them, before vin had moved.
  Every code came one conversion late. Each step now first settles the old switch state up to the
  present, and only then applies the new one.
- The first model took 4.5 ms of CPU a conversion, mostly in a general elimination over three
  floating nodes with automatic arrays. With the substrate driven, top and sub are solved in closed
  form (0.7 ms a conversion), and with the sums over the driven nodes written out instead of
  looped, which Icarus runs in about half the time, a conversion of the DNL ramp takes about
  0.5 ms. A DNL run (16,300 conversions) took 8 s to 13 s in CI 2ef3d84, against 12 s to 20 s in
  CI 7a49902.
- The sine bench first stepped vin every 4 ns, off the clock's grid, so each sample saw the
  staircase at another phase (a timing error of up to 2 ns, by calculation 0.08 mV rms at the
  sine's slope), and the 500 steps a conversion cost three quarters of the run. vin now steps
  every 31.25 ns on the clock's grid, so the sampled value is the same linear filter of the sine
  for every sample. SNDR at tt went from 59.17 dB to 59.07 dB (sim sine tt, both with the noise
  seed of the nominal run), and a run took 23 s to 24 s in CI 2ef3d84 against 47 s to 49 s in
  CI 7a49902.
- rst first followed pd through an inertial delay, so a pd pulse shorter than 100 ns never held
  rst for the header's delay, and rst rose at time zero before the logic waited on it. rst now
  falls 100 ns after the last fall of pd, and power-on gives the logic its reset edge.
- A sine record of 4,096 conversions (251 cycles) left four mid-scale codes empty at tt, because
  the comparator noise of 0.28 mV moved the samples that fall 0.78 LSB apart. The record is now
  16,384 conversions and 983 cycles, 0.2 LSB apart, and hits every code.
- The model forced top to its auto-zero level the moment az rose and sampled vin through one
  estimated time constant (250 Ohm of gate for every plate), so it had no memory from one
  conversion to the next, and its agreement row, on code centres, could not see an error under
  half an LSB. Each main plate now settles towards the held vin through 2 kOhm and its own gate,
  with the gate's resistance at that vin from the `switches` deck run inside the bench. Its time
  constant is the Elmore delay of the tree behind it: 2 kOhm times every main plate, plus the
  gate times its own plate. In auto-zero top is no longer forced. It carries the charge that the
  moving plates push onto it and relaxes towards its level with `az_tau`, in closed form over each
  step of constant vin, so whatever it has not restored when az falls stays in the sample.
- `az_tau` is read from the restore deck, run inside the bench at its corner, and not from the
  unity-gain frequency of `az_loop`. At tt that frequency is 11.4 MHz (about 14 ns), which would
  leave nothing after 400 ns, while the restore deck, with the second stage's slewing, still shows
  0.16 mV and 0.32 mV there. `az_tau` is the time constant with which the model's own step
  response leaves the deck's error 400 ns after its step, the slower of the up and down steps.
  It is 45.4 ns at tt, 59.7 ns at ss_cold and 44.5 ns at ff_hot (`levels` in CI 0eb5aba).
- The first version took 4.3 s for 2,048 sine conversions against 0.95 s before, mostly in the
  lookup of the gate table and in loops over the plates. With fixed arrays, a row search that
  walks from the last row and the per-plate steps written out, it takes 2.0 s.
- The whole `switches` deck takes 13.6 s at a mismatch sample, of which the gate resistance is
  3.4 s. The model's block run leaves out the hold-leakage sweeps, which gives the same table.
- The sine bench ran on nominal units, although the documents said otherwise. The parameter
  writer took MC_MM_SWITCH from the run's header, and signoff sets it only for rows with samples.
  The capacitance run now switches the kit's mismatch on with the run's seed. At tt this moved
  SNDR from 59.13 dB to 59.02 dB, and the track phase alone moves it by under 0.05 dB (model runs
  on the parameters of `sim sine tt` on commit 611b6ce).
- DNL is now taken from transitions found by bisection: a ramp of one level an LSB, then seven
  rounds, each one model run over all 1,023 brackets in ascending order so that neighbouring
  levels are close, to 0.0078 LSB. Over the 50 tt samples it agrees with the old ramp of 16 steps
  an LSB to within that ramp's step (-0.039 to +0.055 LSB), with the same worst instance.
- `levels` now also compares sampled values: the last trial's DAC value (bits 9 to 1 as
  decided, bit 0 trialled) less the top-plate residue before its decision, over the array's
  attenuation. The largest difference between the model with noise off and the transistors is
  0.302, 0.298 and 0.077 LSB at tt, ss_cold and ff_hot (CI 0eb5aba), against the
  project's 0.5 LSB. The transistors sample low by up to about 0.25 LSB
  after large steps of either sign (the `sampled_error` figures), where the model's single
  restore time constant gives a signed shift of under 0.1 LSB. The common mode's ringing after
  the step, which `sampled_error` shows, is not in the model.
- In the fifth release `az_tau` and the restore deck were dropped. `az_tau` was fitted at 400 ns
  and used at 500 ns, and the model carried no current through the source, so it left about
  0.02 mV on top where the transistors left 0.127 mV. The model now takes the source drop on the
  main plates and the residue of top at the sampling edge from the sampled-error deck at the
  bench's corner, tabulated against the step of vin, and the row is held to 0.1 LSB. The
  parameter extraction moved from benches/ to model/model_params.py.

### Planted fault of the model

The fault must move a figure of the model. Candidates were tried with `signoff sim` of the sine
bench at tt on patched copies of the sources while commit 7a49902 was written (SNDR 59.17 dB
without a fault): first-stage loads of 4 kOhm instead of 40 kOhm raised the noise to
0.36 mV and gave 57.75 dB, and the sub-DAC's weights swapped gave 55.72 dB with 256 codes missing.
Both pass the SNDR row. The main array's two smallest bits swapped, in the schematic's generator
and the layout's net map alike so that LVS passes, gave 46.23 dB, and stands as the fault on the
SNDR row, whose three runs are far shorter than the 150 of the DNL rows.

## Logic flow

- OpenSTA's parasitic annotation report counts the drivers of dangling nets (unused half-adder
  sums, the clock tree's dummy loads) as unannotated after a complete extraction. The slack script
  counts only drivers whose nets have loads.
- The flow's default tool paths point into $FLOW_HOME/../tools/install, which is empty here. The
  script passes openroad, sta and yosys from the path, and runs make -f from the work folder,
  because the final report writes into the current folder.
- After the tree, the post-CTS repair added one dlygate4sd3_1 on start for hold at the fast
  corner. The routed logic keeps 0.236 ns of hold slack there (CI 2ef3d84), which meets the row.
  The worst setup path is the 25 ns bound on the reset tree.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI. Slow and cold is the sign-off run's ss_cold (ss, 1.7 V, -20 C, passives
high). benches/crossings.toml adds the other three: ff, 1.7 V, 70 C with passives low, ss, 1.7 V,
-20 C with passives low, and ff, 1.9 V, 70 C with passives high. Each figure below comes from
`signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/crossings/BENCH-CORNER`
(offset with `--samples 3 -j 1`), run by `make crossings` (three runs at once) on the netlists of
commit f7ffa6e with the extracted DAC array, in 481 s of wall time and 2,152 s of user time,
beside other runs. The rows with mismatch samples also run their three samples at every
crossing, so sampled_error shows the nominal run and the range of the three samples. The
converter's levels ran at the three crossings on commit a4548d8, which adds full-scale steps
to them (`signoff sim benches/crossings.toml levels --corner CORNER`, outside the table's
script).

| Bench | Figure | ss_cold | ff, 1.7 V, 70 C | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| az_loop | phase_margin_deg | 107.4 | 104.2 | 108.5 | 103.6 |
| cm_loop | cm_pm_az_deg | 74.0 | 64.7 | 67.6 | 70.2 |
| cm_loop | cm_pm_trial_deg | 63.3 | 62.4 | 63.7 | 61.3 |
| noise | noise_mv | 0.240 | 0.298 | 0.251 | 0.282 |
| noise | trial_gain | 52.6 | 43.9 | 47.0 | 58.8 |
| switches | r_b7_max_ohm | 1009 | 423 | 1009 | 327 |
| switches | r_b7_max_at_v (V) | 0.89 | 1.01 | 0.89 | 1.21 |
| switches | tau_max_ns | 3.46 | 1.17 | 3.46 | 0.90 |
| switches | leak_na | 0.009 | 1.67 | 0.009 | 0.013 |
| switches | vin_pd_low_na | -0.007 | -0.007 | -0.007 | -0.008 |
| switches | vin_pd_high_na | 0.009 | 1.67 | 0.009 | 0.013 |
| sampled_error | error_lsb | 0.156 | 0.042 | 0.032 | 0.119 |
| sampled_error | error_lsb, 3 samples | 0.134 to 0.205 | 0.020 to 0.051 | 0.020 to 0.030 | 0.086 to 0.149 |
| sampled_error | top_cref_mv | 0.036 | 0.001 | 0.002 | 0.010 |
| sampled_error | top_min_v | 0.131 | 0.268 | 0.157 | 0.267 |
| sampled_error | top_min_v, 3 samples | 0.101 to 0.139 | 0.249 to 0.276 | 0.130 to 0.168 | 0.250 to 0.276 |
| sampled_error | top_max_v | 1.364 | 1.363 | 1.359 | 1.454 |
| sampled_error | drift_lsb | 0.014 | 0.001 | 0.019 | 0.002 |
| sampled_error | drift_lsb, 3 samples | 0.014 | 0.002 to 0.004 | 0.019 | 0.002 to 0.007 |
| offset | offset_mv, 3 samples | -0.31 to -0.02 | -0.63 to -0.11 | -0.35 to 0.06 | -0.68 to -0.19 |
| subdac | step_error_lsb | 0.050 | 0.052 | 0.052 | 0.050 |
| bias_startup | startup_us | 0.405 | 0.164 | 0.335 | 0.190 |
| second_state | shift_mv | -0.002 | 0 | -0.001 | 0 |
| trial_recovery | recovery_error_lsb | 0.053 | 0.023 | 0.028 | 0.026 |
| header | vddl_at_rst_fall_fraction | 1.000 | 1.000 | 1.000 | 1.000 |
| header | rst_delay_ns | 76.1 | 96.0 | 72.2 | 101.6 |
| levels | error_lsb | 0.005 | 0.005 | 0.005 | 0.005 |
| levels | model_diff_lsb | 0 | 0 | 0 | 0 |
| levels | sampled_diff_lsb | 0.041 | 0.027 | 0.030 | 0.051 |

Every row of the specification and every own row holds at the crossings. ss_cold's levels
figures are those of `sim levels` at ss_cold. The three offset samples a crossing are a spread
check only, and their 3-sigma figure is not the row's 30-sample statistic. The fourth release's
table (commit 81c52aa) had the sampled error at 0.340 LSB with ff and passives high, for steps
into mid-scale alone.

## Run times

### Fifth release

The CI run of commit 5126ef6 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing
else running) took 1,529 s of wall time on 8 cores and ended in SIGNOFF PASS for the array and
for the converter. Its spec check took 1,237 s (32 of 32 rows) and its planted faults 202 s
(3 of 3), and the 174 tests passed. The largest sampled error of the mismatch rows was 0.205 LSB
and the largest drift 0.014 LSB, as in the runs above. The CI run of commit ba10843, which
changed only documents and a comment, ended the same way in 2,105 s (spec check 1,678 s,
planted faults 320 s), also with nothing else running. Which benches took the extra 441 s of the
spec check was not read from the run folders.

### Fourth release

The CI run of commit 0eb5aba (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing
else running) took 2,091 s of wall time and failed: `sampled_error` imported a function of
benches/model_params.py that the model's block runs had renamed in the same release, so its three
runs gave no value. Every other row held (SIGNOFF PASS for the array, the converter's spec check
29 of 30 in 1,854 s, planted faults 3 of 3 in 108 s). The bench now reads the gate table through
the model's own reader, and tests/test_sampled_error.py covers its parsing.

The spec check took longer than the third release's 1,411 s for two reasons, read from the run
folders. Each of the 150 `dnl` samples now runs the switches and restore decks for the model's
track phase, 16 s of wall time a sample against 8 s to 13 s before, and the dnl runs covered
1,162 s to 1,866 s of the check. `active` and `powerdown` started at once beside the other long
decks and ended last. `.option klu` in the whole-converter decks saves about a fifth of their CPU
(see Whole-converter simulation time), which did not make up for it. After that run the model's
block runs were shortened: the switches deck sweeps vin in 20 mV steps instead of 10 mV, and the
restore deck ends after its down step instead of running a third, unused step. A dnl sample then
took 12.9 s of wall time at tt with four other simulations running (`signoff sim` of dnl with
four samples), with the same auto-zero time constant and SNDR at tt (45.415 ns, 58.975 dB).

The CI run of commit 3a8bf4f, with those shorter block runs and the bench's import mended
(`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing else running), took 1,680 s
of wall time on 8 cores and ended in SIGNOFF PASS for the array and for the converter. Its spec
check took 1,450 s and its planted faults 94 s, and every figure that CI 0eb5aba printed came out
the same. The wall time of each run below is from the first to the last file written in its
folder, queueing in signoff included, so it bounds the run's CPU time from above.

| Bench | Runs | Started | Ended | Wall time a run |
|---|---|---|---|---|
| levels | 3 corners, with the model's block runs beside | at once | 980 s | 925 s to 980 s |
| wakeup | 3 corners | at once | 1,204 s | 1,122 s to 1,204 s |
| transfer | 1 at tt, four decks side by side | at once | 772 s | 772 s |
| powerdown | 1 at ff_hot | at once | 1,176 s | 1,176 s |
| active | 1 at tt | at once | 1,579 s | 1,579 s |
| offset | 90 (30 a corner) | after 434 s | 993 s | 7 s to 19 s |
| sine | 3 corners | after 994 s | 1,036 s | 37 s to 41 s |
| dnl | 150 (50 a corner) | after 1,031 s | 1,465 s | 12 s to 23 s |
| sampled_error | 3 corners | after 1,464 s | 1,514 s | 46 s to 47 s |
| switches | 3 corners | after 1,470 s | 1,481 s | 7 s to 10 s |


### Third release

The CI run of commit 2ef3d84 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing
else running) took 1,652 s of wall time on 8 cores and ended in SIGNOFF PASS for the array and
SIGNOFF OPEN for the converter (levels and model_agreement at ss_cold). Its spec check took
1,411 s and its three planted faults 127 s. `make test` ran the stock flow once more for the
routed netlist's gate-level test (92 s of wall time, 114 s of CPU on two threads). The CI run of
commit 7a49902, before the model was made faster, took 1,719 s.

The CI run of commit 170f621, which differs from 2ef3d84 only in an unused path of the
parameter writer and a testbench comment, gave the same figures in 1,439 s of wall time (spec
check 1,237 s, planted faults 103 s). The CI run of commit d630009, after a review that gave the
converter's decks and the model's block runs one ngspice runner, gave the same figures in
1,683 s (spec check 1,438 s, planted faults 141 s).

This machine ran the same transistor benches 1.5 to 1.9 times slower than in CI af68352 (levels
780 s to 801 s against 534 s to 556 s, with the same decks), with nothing else running, so the
wall times below are not comparable with the older tables. Each is the time from the first to the
last file written in the run's folder. signoff prints no CPU time a run, and up to fifteen
processes ran side by side on the eight cores, so each wall time bounds the run's CPU time from
above. The benches started in the order of the rows in the specification's limits file, so
active and powerdown waited until the offset samples were done, and active ended the spec check.

| Bench | Runs | Wall time a run | Started |
|---|---|---|---|
| wakeup | 3 corners | 929 s to 995 s | at once |
| levels | 3 corners, with the model's block runs beside | 780 s to 801 s | at once |
| transfer | 1 at tt, four decks side by side | 619 s | at once |
| subdac | 3 corners | 104 s to 125 s | at once |
| offset | 90 (30 a corner) | 7 s to 18 s, 807 s in all | after 353 s |
| powerdown | 1 at ff_hot | 179 s | after 834 s |
| active | 1 at tt | 575 s | after 835 s |
| sine | 3 corners | 23 s to 24 s | after 835 s |
| dnl | 150 (50 a corner) | 8 s to 13 s, 1,389 s in all | after 859 s |
| logic_flow | 1 | 91 s | after 1,120 s |
| trial_recovery | 3 corners | 49 s to 51 s | after 1,127 s |
| header, second_state | 3 corners each | 14 s to 23 s | after 1,120 s |
| logic_bench, cm_loop, az_loop, noise, bias_startup | 1 or 3 each | 2 s to 4 s | |

### Second release

The CI run of commit af68352 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing
else running) took 980 s of wall time on 8 cores and ended in SIGNOFF PASS for the array and
SIGNOFF OPEN for the converter. Its spec check took 903 s and its planted fault 50 s. signoff
prints no time a run, so the table gives each run's wall time in that CI run, from the first to
the last file written in its folder. Up to eleven simulations ran side by side on the eight
cores, so each wall time bounds the run's CPU time from above.

| Bench | Runs | Wall time a run | Started |
|---|---|---|---|
| wakeup | 3 corners | 620 s to 668 s | at once |
| levels | 3 corners | 534 s to 556 s | at once |
| transfer | 1 at tt, four decks side by side | 411 s | at once |
| active | 1 at tt | 311 s | after 602 s |
| subdac | 3 corners | 72 s to 92 s | at once |
| powerdown | 1 at ff_hot | 96 s | after 602 s |
| offset | 90 (30 a corner) | 7 s to 13 s, 709 s in all | after 243 s |
| trial_recovery | 3 corners | 34 s to 36 s | after 617 s |
| header | 3 corners | 16 s | after 620 s |
| second_state | 3 corners | 11 s to 12 s | after 603 s |
| cm_loop, az_loop, noise, bias_startup | 3 corners each | 1 s to 3 s | after 597 s |

The CI run of commit 6598d07, whose netlists differ from af68352 only in a comment, gave the same
figures in 1,139 s of wall time (spec check 1,071 s).

Outside CI, `make transfer-full` (33 levels on four decks side by side, nothing else running)
took 662 s of wall time and 2,503 s of user time on commit 180db81, and gave 0.0075 LSB.

The levels deck is unchanged since the CI run of commit b5b716c, where its three runs were side
by side with the wakeup and transfer decks for 55 to 65 minutes, and it now takes about 9
minutes. The shorter sweeps of transfer, wakeup and offset do not explain that. The likely
cause, not separated by a run of its own, is the preamplifier's output common mode, which swung
from 0.52 V to 1.14 V at about 47 MHz in every trial phase before the common-mode loop was made
stable (a transient at tt), and which the solver had to follow in every conversion.

### Second release, first netlists

Every whole-converter run now takes four to five times the CPU of the first release, on the
first release's own netlists too: `sim powerdown ff_hot` on a clone of commit 45eb79f took 565 s
of user time, where the first release's CI took 109 s of wall time. An ngspice run of 1 us of
that deck with `rusage all` gave 3,288 circuit equations, 14,389 iterations over 5,456 time
points and 68 s of its 102 s in loading the matrix. The kit's combined models give every MOS
device a body-resistance network and source and drain resistances (rbodymod = 1), which is where
most of the equations come from. The limits of the long benches were raised to 60 and 90 minutes,
and CI no longer fitted in 30 minutes.

The CI run of commit b5b716c (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone, nothing
else running) took 5,515 s of wall time on 8 cores and ended in SIGNOFF PASS for the array and
SIGNOFF OPEN for the converter. Its spec check took 5,242 s, with the three levels, the three
wakeup and the four transfer decks side by side for the first 55 to 65 minutes, and the planted
fault on subdac_step 240 s.

Runs of commit b5b716c outside CI, with other simulations sharing the eight cores:

| Run | Wall | User |
|---|---|---|
| sim levels, each corner | 2,259 s to 2,434 s | 2,119 s to 2,293 s |
| sim active tt | 1,797 s | 1,679 s |
| sim powerdown ff_hot | 656 s | 574 s |
| sim subdac tt | 207 s | 207 s |
| sim noise, one corner | about 10 s | |
| sim offset, 6 samples on one core | 516 s | 515 s |
| make crossings (three at a time) | 870 s | 2,220 s |
| signoff run signoff/dac_array.toml | 25 s | 29 s |

### First release


The CI run of commit 345eca3 took 1500 s of wall time on 8 cores, of which the sign-off's spec
check took 1444 s and its planted fault 50 s. ngspice prints no CPU time without rusage, so the
table gives each run's wall time in that CI run. Every run is one ngspice thread, but up to eleven
ran side by side on the eight cores, so each wall time bounds its CPU time from above.

| Bench | Runs | Wall time a run |
|---|---|---|
| transfer | 1 at tt, four decks side by side | 707 s |
| levels | 3 corners | 654 s to 709 s |
| wakeup | 3 corners | 818 s to 845 s |
| active | 1 at tt | 352 s |
| powerdown | 1 at ff_hot | 109 s |
| offset | 90 (30 a corner) | median 37 s, longest 59 s, 55.9 min in all |
| subdac | 3 corners | 71 s to 72 s |
| az_loop | 3 corners | 2 s |
| noise | 3 corners | 1 s |
| bias_startup | 3 corners | 1 s |

Outside CI, `sim subdac tt` took 54 s of CPU (user time) and the 90 offset runs 54 CPU minutes
(`time`, 7 runs side by side).

## Fifth release

### Sampled error of full-scale steps and the preset
- `sampled_error` now makes both full-scale steps, steps into each end from mid-scale and back,
  two early full-scale steps in cycle 14, and runs the real trial sequence. On the fourth
  release's netlists it read 0.496 LSB at tt and 1.013 LSB at ss_cold (`sim sampled_error`, commit
  fe25c6a), so the row had held only for the steps the bench picked. The drop across the 2 kOhm
  source came from the output common mode ringing back after the kick (top fell to 0.07 V at tt
  and still moved at -30 mV/us at the sampling edge).
- Attempt 1 (on a copy): 1 pF from each output to the common-mode sense node. 0.83 LSB at tt,
  worse. Not kept.
- Attempt 2 (on a copy): top and cref preset to a 16x replica of the vcm divider in cycle 0
  only. 0.360 LSB at tt, 0.797 LSB at ss_cold, because the loop had already taken the kick in
  cycle 15.
- Attempt 3: preset in idle and cycles 14, 15 and 0 to a 32x replica (by calculation 42 uA at tt
  while on), with lvt switches of l=0.35 (nfet) and l=0.5 (pfet), and a 1x keeper on vres. The
  change was reviewed before it was built (doc/design_review.rst, P1 to P5). At l=0.15 the off
  switches' leakage read 0.095 LSB of drift at ff_hot. Results on commit 16a3603 (`sim
  sampled_error`, crossings through benches/crossings.toml): 0.057 LSB at tt, 0.156 LSB at
  ss_cold, 0.033 LSB at ff_hot, 0.042 LSB with ff at 1.7 V, 0.032 LSB with ss and passives low,
  0.119 LSB with ff and passives high; three mismatch samples 0.205 LSB worst at ss_cold. The
  drift of the floating nodes is at most 0.019 LSB.
- The MSB trial is loaded with the sampling edge. With the old timing top fell to -0.147 V at
  ff, 1.7 V, 70 C (`sampled_error` on a copy with the MSB at cycle 4); now its lowest level is
  0.27 V there, 0.21 V at tt and 0.13 V at ss_cold.
- Logic: the trial register loads 10'b10_0000_0000 at the edge into cycle 3, the sampling edge,
  and holds it through that cycle, instead of loading it at the edge into cycle 4. The new output
  preset is registered like az: high while idle and when the next cycle is 14, 15 or 0, low in
  reset. The preamplifier also gates it with rstb, so the replica is off in power-down even
  before the logic's rail is up. The co-simulation wrapper grew to 25 bits, and the port-order
  deck checks preset's edges beside az's. The RTL testbench, the logic bench and the planted
  fault of the sample cycle follow the new timing, and the fault still fails `logic_bench`.
- vin's current in power-down (`sim switches`): -0.008 nA at 0.39 V and 0.013 nA at 1.41 V at
  ff_hot, -0.007 nA and 1.67 nA with ff at 1.7 V and 70 C.

### Supply ringing and CPU time
- The rails bench (`make rails`) reads the ringing of vdd, vrefp and vrefn against vss and of vss
  against the board after both clock edges and after the MSB trial switches on and off. The
  chip-against-board mode (about 3.1 GHz, the pads' 1 pF against the package's 2 nH) cannot be
  damped on chip. Before, vdd and vss had no decoupling of their own, so the package inductance
  rang against the gates' capacitance after every clock edge; the clock pin's 30 fF wire and the
  logic's inputs were charged through the pin; and the references' 56 pF sat behind the MOS
  channel alone, whose resistance the kit's models do not carry. Fix: vdd has 51 pF behind
  4.8 Ohm of poly (cells/supply_decap.spice, nine nfets of 120 um x 6 um, 6,480 um2 of gate), the
  references sit behind 4 Ohm of poly, and a buf_2 receiver at the clock pin charges the clock
  wire from the chip's rail.
- Peaks of the ringing, in mV, from `signoff sim benches/rails.toml rails --corner tt` and
  `--corner ff_hot`: before on the cells of commit 963ea62, after on commit df1f65b (the rails
  work before it was merged; its cells are those of the present netlist less the preset).

| Node, event | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| vdd - vss, clock rise | 2.33 | 0.10 | 2.99 | 0.10 |
| vdd - vss, clock fall | 4.45 | 0.09 | 6.03 | 0.10 |
| vdd - vss, MSB on | 6.45 | 1.46 | 9.87 | 1.63 |
| vdd - vss, MSB off | 9.35 | 3.19 | 16.00 | 4.01 |
| vrefp - vss, MSB on | 2.98 | 2.83 | 3.83 | 3.54 |
| vrefn - vss, MSB on | 2.11 | 1.94 | 2.78 | 2.67 |
| vrefn - vss, MSB off | 1.94 | 3.50 | 2.61 | 4.48 |
| vss - board, clock fall | 7.48 | 0.42 | 9.14 | 0.50 |
| vss - board, MSB off | 5.27 | 2.62 | 6.21 | 3.67 |

  The references' step after the MSB trial is the charge that the array draws, not ringing:
  it decays within 3 ns to 7 ns, before and after. vrefn's peak after the MSB turns off grew
  from 1.9 mV to 3.5 mV at tt behind the 4 Ohm, and `trial_recovery` reads 0.029 LSB at tt on
  commit f7ffa6e (the README's table).
- CPU time of the one-conversion deck (5.1 us, `rusage`), before and after as above, each pair
  run side by side on the same machine load:

| Pair | Points before | Points after | CPU before (s) | CPU after (s) | Saved |
|---|---|---|---|---|---|
| tt | 22,584 | 12,428 | 83.4 | 59.2 | 29% |
| tt, second pair | 22,584 | 12,428 | 100.4 | 69.8 | 30% |
| tt, third | 22,584 | 12,428 | 95.4 | 51.2 | 46% |
| tt, fourth | 22,584 | 12,428 | 84.2 | 48.8 | 42% |
| tt, fifth | 22,584 | 12,428 | 87.1 | 56.0 | 36% |
| ff_hot | 23,695 | 12,830 | 86.5 | 57.4 | 34% |
| ff_hot, second | 23,695 | 12,830 | 89.2 | 56.8 | 36% |
| ff_hot, third | 23,695 | 12,830 | 90.1 | 55.7 | 38% |
| ff_hot, fourth | 23,695 | 12,830 | 82.7 | 48.5 | 41% |

  The time points fall by 45%. The CPU falls by 29% to 46%, median 36%, so the one-third target
  holds in seven of the nine pairs and misses in the first two at tt.
- With the MSB trial loaded at the sampling edge, the MSB reaches vrefp when track falls in
  cycle 3, and the rails bench's "MSB on" event still looked at the edge into cycle 4, where
  nothing moves. It now looks from track's fall. On commit f7ffa6e with that correction (`make
  -j2 rails`, 81 s of wall time), the peaks are, in mV at tt and ff_hot: vdd - vss 2.74 and 3.25
  when the plates leave vin and 3.20 and 4.02 when the MSB drops. As the plates leave vin, vrefp
  moves 3.12 and 3.81, vrefn 3.69 and 4.56, and vss against the board 3.74 and 4.08. Each decays
  within 6 ns (vrefp after the drop is the slowest), well inside the half cycle before the
  latch. The clock's rise into cycle 1 now also turns the preset off, and vdd - vss moves 0.61
  mV there against 0.10 mV on commit df1f65b. The deck took 12,123 and 12,494 time points.
- benches/read_codes.inc indexed the vector of sampling edges, which ngspice makes a scalar when
  a deck has a single conversion, so the rails deck's one code could not be read. One edge is now
  widened to a vector of two before the loop.
- The model takes the source drop and the top-plate residue from the sampled-error deck at its
  corner, tabulated against the step. model_sampled_agreement read 0.037, 0.067 and 0.030 LSB at
  tt, ss_cold and ff_hot before the preset was merged (commit ad0d23d), and 0.304 LSB at tt on a
  copy without the track phase, which misses the row of 0.1 LSB.

### Whole-converter runs with the preset
Every bench of signoff/luzdriftsar.toml ran on commit f7ffa6e, one bench and one corner a run
(`signoff sim signoff/luzdriftsar.toml BENCH --corner CORNER`, eight simulations at once), and
every row held. The README's table has the figures. Points that changed:
- `levels` stepped by at most 0.97 V and never from the top of the range to the bottom, where
  the fourth release's review read one code low at tt (100 after 1.41 V read 99, and 73 after
  1.3975 V read 72). It now also converts 1021, 100, 1021, 73, 2 and 1021 back to back, every
  level inside the range so that no code clips. On commit a4548d8 every code is right at tt,
  ss_cold and ff_hot and at the three crossings, error_lsb is 0.005 LSB after the end-point fit
  (against 0.003 LSB on the old levels, whose end points were 12 and 1008), and the converter's
  run took 7.5 minutes at tt with three other levels runs beside it.
- Active power at tt is 148.9 uW (analog 133.2 uW, logic 15.7 uW) against 130.6 uW before the
  preset (`active` at tt on commit df1f65b). The replica is on for three cycles of sixteen, and
  the supply current averaged over a clock period is 97 uA while preset is high against 66 uA in
  the trials (`wakeup` at tt). That leaves 1.1 uW of margin against the specification's 150 uW.
  A smaller replica or a shorter preset would buy it back, at the price of the sampled error at
  ss_cold (a 16x replica left vres 7 mV off at release there), and neither was tried.
- The macro idles at 97 uA at tt with pd low and no conversion, because preset stays high in
  idle. The datasheet says so.
- The power-down current at ff_hot fell from 10.0 nA (CI 0eb5aba) to 1.36 nA with the rails
  work (`powerdown` at ff_hot on commit df1f65b), and is 2.06 nA with the preset (vdd 1.50 nA,
  vrefp 0.20 nA, vrefn 0.36 nA). A copy of the bench that averages over four windows of 16 clock
  periods up to 8 us shows why. On the cells of commit 963ea62, vdd read 7.97, 7.98 and 8.14 nA
  in the last three windows, and the references had not settled (vrefp 1.23, -1.30 and
  -1.90 nA). The same cells with only the clock receiver added read vdd 1.35, 1.31 and 1.31 nA
  and the references -0.22 to -0.31 nA, steady. So the 6.6 nA came from the clock pin, which
  charged the clock wire from the board at every edge with the clock left running, and not from
  leakage. Which path turned the edges into a mean supply current was not traced further. On
  commit f7ffa6e the windows read vdd 1.50, 1.54 and 1.56 nA and the references within 0.07 nA
  of each other (a scratch copy of the bench, not committed).
- A `dnl` sample now also runs the sampled-error deck for the model's step table. At tt, with
  eight simulations at once, a sample took 37 s to 59 s of wall time from its folder's creation
  to its dnl.txt (the step table 16 s of the first one's 39 s), against 12.9 s at tt with four
  other simulations in the fourth release, and the 50 samples of a corner took 18 to 20 minutes
  (`sim dnl` at each corner).
- The datasheet's plots were drawn by doc/make_plots.py from a folder of links to the runs
  above (transfer, sine and wakeup at tt, dnl at the three corners, switches), with the caption
  "sim f7ffa6e".

## Logic power from the routed netlist

The active row read the logic's power from the synthesised netlist with a wire-load model, whose
only clock load was the input port buffer, and passed at 148.9 uW with 15.7 uW of logic. On the
netlist that the stock flow routes, with its SPEF and the switching of the same testbench on that
netlist, the logic read 31.0 uW, and the row missed at 164.26 uW (analog 133.24 uW, logic
31.02 uW, `sim active` at tt on commit e37b62f, which changes only the bench).

- The clock group was 16.0 uW. CTS had built two trees of clkbuf_16, one for the 30 flip-flops
  and one for the latch clock's nor2, which it took as a macro sink, eight buffers in all.
- The flip-flops' clock pins drew about 0.33 uW each (41 fJ a cycle for dfrtp_1 in the typical
  Liberty), 11.3 uW with their outputs.
- The 28 clkdlybuf4s15_1 were not hold repair. buffer_ports chose that cell for the port
  buffers, and the top level already simulates a buf_2 at every port of the logic, so each port
  buffer was counted twice. Hold repair added one dlygate4sd3_1, on busy.

Each flow variant below ran in its own folder on the same RTL testbench, and its logic power is
OpenSTA's at tt on its routed netlist and SPEF.

| Variant | Logic | Clock | Flip-flops | Other gates | Hold buffers |
|---|---|---|---|---|---|
| as built, commit e37b62f | 31.02 uW | 16.02 uW | 11.29 uW | 3.71 uW | 1 |
| clkbuf_4 tree, buf_2 port buffers | 20.96 uW | 6.20 uW | 11.23 uW | 3.52 uW | 1 |
| and a gated clock for code, clkbuf_2 tree | 17.75 uW | 6.70 uW | 8.16 uW | 2.89 uW | 2 |
| and -no_insertion_delay, pins on top and bottom | 14.57 uW | 3.23 uW | 8.18 uW | 3.16 uW | 10 |
| and no port buffers of the flow (kept) | 13.87 uW | 2.98 uW | 8.27 uW | 2.62 uW | 10 |
| the same with clkbuf_4 | 14.32 uW | 3.43 uW | 8.27 uW | 2.62 uW | 10 |
| the same with clkbuf_1 | 13.60 uW | 2.69 uW | 8.29 uW | 2.62 uW | 11 |
| kept settings without the gated clock | 18.53 uW | 4.19 uW | 11.33 uW | 3.01 uW | 1 |

- The gated clock for code saves 4.66 uW on the kept settings. A latch open while clk is low
  holds the load condition, and an and2 passes clk to the ten flip-flops in cycle 13 alone.
- CTS still splits the gates off as macro sinks and balances their latency with a chain of
  eight delay buffers, which cost more than the gated clock saved (clock 6.70 uW with
  clkbuf_2). -no_insertion_delay leaves one tree of three clkbuf_2 for clk and three for the
  gated clock.
- With the gated clock, detailed routing took 1,328 s to clear four to five met3 spacing
  violations and a short between side-edge pins and VDD, at x = 56.43 um. The pins now sit on
  the top and bottom edges, and the flow takes about two minutes on two threads again.
- clkbuf_1 saves 0.27 uW more but adds a hold buffer, and its leaf nets reach the gated
  flip-flops 1.8 ns after the source at the slow corner. clkbuf_2 was kept.
- The gated clock reaches code later than clk reaches trial, so hold repair adds ten
  dlygate4sd3_1 on the code register's inputs. Hold slack is 0.178 ns at the fast corner and
  setup slack 24.40 ns at the slow corner, with no route violation (flow run of `make` on
  commit 0b03edb).

With the kept settings `sim active` at tt reads 147.11 uW (analog 133.24 uW, logic 13.87 uW) on
commit 0b03edb, which meets the row with 2.9 uW of margin. The logic's leakage at ff_100C_1v95
on the routed netlist is 1,881 nW, against 1,606 nW on the synthesised netlist and 2,512 nW on
the routed netlist of commit e37b62f, and `sim powerdown` at ff_hot reads 2.00 nA on commit
0b03edb. `sim logic_bench` passes with no failure and no unknown output on the same commit, and
the testbench passes on the synthesised and the routed netlist. The converter's codes do not
move with the gated clock: `sim levels` at tt reads 0.005 LSB, with the model 0 LSB and 0.043
LSB from the transistors' codes and sampled values, and `sim wakeup` at tt 0 LSB, all on commit
0b03edb. The other corners of those benches ran only in the CI run below.

`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 8dd1ebe ended in SIGNOFF
PASS for the array and for the converter (spec 32 of 32, planted faults 3 of 3, 174 tests
passed), with active power 147.107 uW, power-down current 1.998 nA, setup slack 24.399 ns and
hold slack 0.178 ns. It took 4,755 s of wall time on 8 cores (spec check 4,086 s, planted faults
531 s), against 1,529 s and 2,105 s for the fifth release's two runs. The logic does not explain
it: `sim wakeup` at tt, run side by side on commit 8dd1ebe and on commit 4a127a6 right after,
took 663 s and 683 s of CPU and gave the same figures. Which benches took longer in the spec
check was not read from the run folders.

Commit 4cdd488 changes only the parasitic check, which now takes the net object itself, and two
comments. Its CI run on a clean clone ended the same way (spec 32 of 32, planted faults 3 of 3,
174 tests passed) in 4,253 s (spec check 3,672 s, planted faults 448 s).
