# luzdriftsar

luzdriftsar is a 10-bit charge-redistribution SAR ADC hard macro on SKY130 (sky130A, 1.8 V
devices) for the analog memory of a silicon drift detector readout. It converts held samples at
500 kS/s after a trigger and is powered down between triggers, so the trigger rate sets its
average power. The DAC is an 8-bit binary array of cap_mim_m3_1 units that ends in a terminating
unit, whose bottom plate is driven by a 2-bit sub-DAC for the last two bits (the split-termination
scheme of A Mixed-Signal ASIC for the Silicon Drift Detectors of the ALICE Experiment in a
0.25 um CMOS, section II.C).

```
            vrefp vrefn (package: 1 ohm + 2 nH, 1 pF pad)
               |    |
 vin --2k--+--[dac_switches]--b7..b0--[dac_array]--top--+--[preamp]==[latch]--decision--+
           |        |                     |  sub         |   (auto-zero:        |          |
           |        +--sub-DAC s1 s0 st---+  (reset in   |    out fed back      |          |
           |                                  track)     |    to in)            |          |
           |                                             +--ref cap (cref)      |          |
 clk start pd -----------------------------------------------------------------+--[sar_ctrl] (SystemVerilog, d_cosim)
                                                                                  |   code[9:0] done
 [bias] beta multiplier, start-up, pd ---> preamp tails                          |
 [logic_header] HVT header, gated logic rail vddl, reset hold ------------------->+
 [ref_decap] on-chip decoupling of vrefp and vrefn, [supply_decap] of vdd
```

One LSB is 1 V / 1020 (0.98 mV) and the input range is 0.4 V to 1.403 V. A conversion takes 16
cycles of an 8 MHz clock. The pins, the conversion sequence and the blocks are described in
doc/datasheet.md.

## Results

The fifth release presets top and cref to a replica of the preamplifier's common-mode level while
the converter idles and from the last decision to cycle 0, so a full-scale step of vin settles
within the track phase at every corner. It loads the MSB trial with the sampling edge, watches
the nodes that float in the trials, gives the real-number model the source drop and top-plate
residue of the sampled-error deck, and decouples the supply on chip. The DAC array is drawn
(layout/dac_array.py, 102.6 um x 110.8 um), checked clean in both DRC decks and by LVS, and
simulated extracted in every whole-converter bench and in the model's parameters. The other
blocks are still simulated from their SPICE schematics with estimated wire loads. The logic's
power and leakage are read from the netlist that the stock flow routes, with its SPEF. Its code
register takes a gated clock, and its clock tree is built of clkbuf_2 cells.

Each figure names its run. `sim BENCH` is `signoff sim signoff/luzdriftsar.toml BENCH --corner
CORNER` on commit f7ffa6e at each corner, one bench and one corner a run. `make crossings` and
the levels at the crossings (`signoff sim benches/crossings.toml levels --corner CORNER`) ran on
the same commit, and the levels again on commit a4548d8, which adds full-scale steps to them.
`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 4cdd488 ended in SIGNOFF
PASS for both configurations (4,253 s on 8 cores), and so did commit 5126ef6 (1,529 s). `CI
0eb5aba` is the same on commit 0eb5aba (fourth release). Corners are tt, ss_cold and ff_hot unless a row says otherwise.

| Row | Limit | Result | Worst corner | Run | Source | Status |
|---|---|---|---|---|---|---|
| SNDR, coherent 30 kHz full-scale sine through 2 kOhm | at least 54 dB (stretch 57 dB) | 59.14 dB at tt, 59.44 dB at ss_cold, 58.67 dB at ff_hot | ff_hot | `sim sine` | model, extracted array drawn with seed 1 | met, stretch met |
| DNL, 50 fixed-seed mismatch instances a corner, transitions by bisection to 0.008 LSB | at most 0.8 LSB | 0.289 LSB at tt, 0.281 LSB at ss_cold, 0.289 LSB at ff_hot | tt, ff_hot | `sim dnl` | model, extracted array | met |
| missing codes, same instances | none | none | | `sim dnl` | model, extracted array | met |
| model against transistor codes on the levels | at most 2 LSB | 0 LSB at every corner and crossing | | `sim levels` and levels at the crossings on commit a4548d8 | model, schematic, extracted array | met |
| sampled value, model against transistors on the levels (own row) | at most 0.1 LSB | 0.043 LSB at tt, 0.041 LSB at ss_cold, 0.029 LSB at ff_hot; 0.027, 0.030 and 0.051 LSB at the three crossings | ff, passives high | `sim levels` and levels at the crossings on commit a4548d8 | model, schematic, extracted array | met |
| logic bench around the model, failures | none | none | | `sim logic_bench` | Icarus, RTL | met |
| logic reset test, unknown outputs | none | none | | as above | Icarus, RTL | met |
| logic setup slack, slow and fast corners, 5% derate | at least 0 ns | 24.40 ns (slow) | | the flow run of `make` on commit 0b03edb | stock flow, routed | met |
| logic hold slack, same | at least 0 ns | 0.178 ns (fast) | | as above | stock flow, routed | met |
| logic routing and DRC violations | none | none | | as above | stock flow, routed | met |
| transfer, 17 DC levels, end-point fit | at most 2 LSB | 0.0061 LSB | tt | `sim transfer` | schematic, extracted array | met |
| converter gain error from the end-point fit | none | 0.000% | tt | `sim transfer` | schematic, extracted array | printed |
| levels, back to back, low and high alternating, then full-scale steps to codes 100, 73 and 2 and back | at most 2 LSB | 0.005 LSB at every corner and crossing, every code right | | `sim levels` and levels at the crossings on commit a4548d8 | schematic, extracted array | met |
| wakeup, conversion 2 us after release | at most 2 LSB | 0 LSB at every corner | | `sim wakeup` | schematic, extracted array | met |
| sub-DAC step error in the converter | at most 0.1 LSB | 0.051 LSB at tt, 0.050 LSB at ss_cold, 0.051 LSB at ff_hot | ff_hot | `sim subdac`; make crossings | schematic, extracted array | met |
| comparator offset, mean and 3 sigma, 30 samples a corner | within 2 mV | -1.04 to 0.68 mV at tt, -0.65 to 0.41 mV at ss_cold, -0.85 to 0.66 mV at ff_hot, every sample measured | tt | `sim offset` | schematic | met |
| comparator noise, .noise estimate | at most 0.35 mV rms | 0.266 mV at tt, 0.240 mV at ss_cold, 0.297 mV at ff_hot | ff_hot | `sim noise` | schematic | met |
| auto-zero loop phase margin | at least 60 deg | 104.4 deg at tt, 107.4 deg at ss_cold, 104.5 deg at ff_hot | tt | `sim az_loop`; make crossings | schematic, extracted array | met |
| bias start-up | at most 1 us | 0.20 us at tt, 0.41 us at ss_cold, 0.12 us at ff_hot | ss_cold | `sim bias_startup`; make crossings | schematic | met |
| power-down current, 1.9 V, 70 C | at most 100 nA (stretch 20 nA) | 2.00 nA (vdd 1.48 nA, vrefp 0.18 nA, vrefn 0.34 nA) | ff_hot | `sim powerdown` on commit 0b03edb | schematic, extracted array, routed logic's leakage from the fast Liberty | met, stretch met |
| active power at 500 kS/s, mean of the last four of six conversions back to back at codes 100, 920, 300, 700, 512 and 60 (logic from 16 conversions at random codes) | at most 150 uW | 147.1 uW (analog 133.2 uW, logic 13.9 uW) | tt | `sim active` on commit 0b03edb | schematic, extracted array, routed logic with its SPEF in OpenSTA | met, 2.9 uW of margin |
| sampled error at the sampling edge, full-scale steps both ways and early, steps into each end (own row) | at most 0.25 LSB | 0.057 LSB at tt, 0.156 LSB at ss_cold, 0.033 LSB at ff_hot; 0.042, 0.032 and 0.119 LSB at the three crossings; 0.205 LSB worst of three mismatch samples at ss_cold | ss_cold | `sim sampled_error`; make crossings | schematic, extracted array | met |
| top - cref part of the sampled error, the former restore target (own target) | at most 0.098 mV | 0.023 mV at tt, 0.036 mV at ss_cold, 0.002 mV at ff_hot; 0.039 mV worst of the mismatch samples at ss_cold | ss_cold | as above | schematic, extracted array | met |
| drift of top - cref and sub from the sampling edge to the last decision, first trial held (own row) | at most 0.1 LSB | 0.017 LSB at tt, 0.014 LSB at ss_cold, 0.003 LSB at ff_hot, 0.019 LSB with ss and passives low | ss, passives low | `sim sampled_error`; make crossings | schematic, extracted array | met |
| top's range from the sampling edge to the last decision | printed | 0.21 V to 1.41 V at tt, 0.13 V to 1.36 V at ss_cold, 0.29 V to 1.45 V at ff_hot; 0.10 V to 1.47 V over the crossings and mismatch samples | | `sim sampled_error`; make crossings | schematic, extracted array | printed |
| largest gate resistance of b7 over 0.39 V to 1.41 V | printed | 456 Ohm at tt, 1,009 Ohm at ss_cold, 327 Ohm at ff_hot; largest plate time constant 3.5 ns | ss_cold | `sim switches` | schematic | printed |
| vin's current in power-down at 0.39 V and 1.41 V | printed | -0.008 nA and 0.013 nA at ff_hot; -0.007 nA and 1.67 nA with ff at 1.7 V, 70 C | ff, 1.7 V | `sim switches`; make crossings | schematic | printed |
| preamplifier leaves its second operating point (own row) | within 20 mV | -0.002 mV at ss_cold, 0 mV at tt and ff_hot | ss_cold | `sim second_state`; make crossings | schematic, extracted array | met |
| output common-mode loop phase margin, az high (own row) | at least 60 deg | 68.3 deg at tt, 74.0 deg at ss_cold, 63.4 deg at ff_hot | ff_hot | `sim cm_loop`; make crossings | schematic, extracted array | met |
| output common-mode loop phase margin, az low (own row) | at least 60 deg | 61.5 deg at tt, 63.3 deg at ss_cold, 60.7 deg at ff_hot | ff_hot | `sim cm_loop`; make crossings | schematic, extracted array | met |
| trial-phase recovery, 50 ns after a full-scale step (own row) | at most 0.1 LSB | 0.029 LSB at tt, 0.053 LSB at ss_cold, 0.019 LSB at ff_hot | ss_cold | `sim trial_recovery`; make crossings | schematic, extracted array | met |
| vddl over vdd when rst falls after release (own row) | at least 0.95 | 1.000 at every corner and crossing | | `sim header`; make crossings | schematic | met |
| rst delay after pd falls (own row) | at most 300 ns | 73.7 ns at tt, 76.1 ns at ss_cold, 93.3 ns at ff_hot, 101.6 ns with ff and passives high | ff, passives high | `sim header`; make crossings | schematic | met |
| rst below vdd through a supply ramp with pd high, above 0.9 V (own row) | at most 50 mV | 2.7 mV at ss_cold, under 1 mV at tt and ff_hot | ss_cold | `sim header`; make crossings | schematic | met |

The model's figures come from parameters that each bench takes at its own corner and sample: the
extracted array's units as ngspice draws them from the kit's cap_mim_m3_1 model with the run's
seed (seed 1 for sine, nominal units for levels, to match its transistor run), its wiring
capacitance, each main bit's gate resistance over the input range from the switches deck, the
source drop and top-plate residue against the step from the sampled-error deck, and, for the
sine and levels benches, the comparator's offset and noise from the offset and noise decks. The
three planted faults of the converter (a sub-DAC without its termination, the two smallest main
bits swapped, and the sample cycle one cycle early in the logic) each fail their row in the CI
run of commit 5126ef6 (planted faults 3 of 3).

The drawn array alone (`signoff run signoff/dac_array.toml` in CI 0eb5aba, extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sub-DAC step error (row array_subdac_step, at most 0.1 LSB) | 0.033 LSB | 0.035 LSB | 0.031 LSB |
| the same with a coupling halo of 200 um (`make array-halo`, commit 76fbefd) | 0.024 LSB | 0.028 LSB | 0.020 LSB |
| gain error, Cp / (Ctot + Cp) | 0.63% | 0.53% | 0.75% |
| top-plate parasitic Cp | 33.1 fF | 33.1 fF | 33.1 fF |
| parasitic of sub | 12.1 fF | 12.1 fF | 12.1 fF |
| largest main-bit weight error | 0.10% (b1) | 0.09% (b1) | 0.12% (b1) |

A vss shield runs between the top and sub straps, so the sub-DAC's step does not rest on how far
the extraction reaches. The planted layout fault leaves the shield floating and fails the array
row in CI 0eb5aba.

The converter's own gain error after the end-point fit is nil, because the top-plate parasitic
scales the sampled input and the DAC steps alike. The array's gain error of 0.53% to 0.75%
instead scales the comparator's offset and noise as referred to vin.

Every unmet row stands in `signoff/pending` with its reason, and so does every part of the
specification not built yet.

## Set-up and use

On a fresh machine of this project's kind (Debian with the EDA tools and the sky130A PDK in
$PDK_ROOT, as root), one command installs what is missing, builds the logic and the drawn DAC
array, and runs the converter on transistors at the typical corner over fourteen DC levels,
converted back to back, printing the largest code error after an end-point fit:

```
make levels
```

The other installs and builds the same way and runs the tests (the measurement package, the
model's known answers and its parameter files, the logic's testbench in Icarus on the RTL, on the
synthesised netlist and on the netlist routed by the stock OpenROAD flow, and the co-simulation
port order in ngspice):

```
make test
```

tools/setup.sh runs once, through the stamp build/setup.stamp. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, `make transfer-full`
the transfer over 33 DC levels, and `make array-halo` the array's bench on an extraction with a
coupling halo wider than the array, all outside CI. `make logic-flow` takes sar_ctrl through the
stock OpenROAD flow into build/flow. After a whole sign-off run, `make plots RUN='CI <commit>'`
draws the datasheet's plots from its run folders, and `python3 doc/area_estimate.py
build/flow/logs/sky130hd/sar_ctrl/base` prints the area estimate.

`signoff` is a tool that the project needs and does not contain. It judges the benches, rows,
layout and planted faults of `signoff/luzdriftsar.toml` (the converter) and
`signoff/dac_array.toml` (the drawn array) against the specification's limits
(`signoff run signoff/luzdriftsar.toml`). Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its
reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, the top level luzdriftsar.spice, and the generator of the array's schematic |
| layout | dac_array.py, the klayout.db script that draws the DAC array, and the Magic script of the wide-halo extraction |
| rtl | sar_ctrl and its co-simulation wrapper, with the logic's testbench |
| model | real-number model of the converter around sar_ctrl, its parameter extraction from block runs, its driver and the logic's testbench around it |
| benches | ngspice decks and command benches |
| measure | Python measurement package (end-point fit, DNL and missing codes, SNDR, code files) |
| tests | pytest tests, test cases and planted faults |
| flow | synthesis, OpenSTA and stock OpenROAD flow scripts for sar_ctrl |
| signoff | configurations, the copied limits and the pending list |
| doc | datasheet, design notes, design review, plots and the scripts that draw them |
