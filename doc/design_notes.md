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
- The vrefn decoupling uses pfets in accumulation (gate on vrefn, well and source and drain on
  vss), because an nfet gate at 0.4 V gives only 3.8 to 5.1 fF/um2 against 6.9 to 7.3 fF/um2.

## Benches

- The first code read-out in ngspice's control language weighted each bit with
  `(bit_level > supply / 2)`, which returned the threshold, not 0 or 1, so the codes came out as
  fractions (10.8 for 12). The read-out now rounds bit_level / supply.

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

## Run times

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
