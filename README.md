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
 [ref_decap] on-chip decoupling of vrefp and vrefn
```

One LSB is 1 V / 1020 (0.98 mV) and the input range is 0.4 V to 1.403 V. A conversion takes 16
cycles of an 8 MHz clock. The pins, the conversion sequence and the blocks are described in
doc/datasheet.md.

## Results

All figures below come from the sign-off run in CI of the first release (commit 345eca3,
`signoff run signoff/luzdriftsar.toml` on a clean clone), simulated from the SPICE schematics
with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and
the model rows wait for the real-number model.

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| transfer, 33 DC levels, end-point fit | at most 2 LSB | 0.0075 LSB | tt | schematic | met |
| levels, back to back, low and high alternating | at most 2 LSB | 0.87 LSB at tt, 1.0 LSB at ff_hot, 16.5 LSB at ss_cold | ss_cold | schematic | missed at ss_cold |
| wakeup, conversion 2 us after release | at most 2 LSB | 0 LSB at every corner | all | schematic | met |
| sub-DAC step error | at most 0.1 LSB | 0.060 LSB | ff_hot | schematic | met |
| comparator offset, mean and 3 sigma, 30 samples a corner | within 2 mV | 1.23 mV at tt, 1.05 mV at ss_cold; at ff_hot 9 of 30 samples did not trip within the bench's 3 mV window and the other 21 give 3.6 mV | ff_hot | schematic | missed at ff_hot |
| comparator noise, .noise estimate | at most 0.35 mV rms | 0.43 mV rms | ff_hot | schematic | missed |
| auto-zero loop phase margin | at least 60 deg | 63.6 deg | ss_cold | schematic | met |
| bias start-up | at most 1 us | 0.41 us | ss_cold | schematic | met |
| power-down current, 1.9 V, 70 C | at most 100 nA (stretch 20 nA) | 11.3 nA | ff_hot | schematic and fast Liberty | met, stretch met |
| active power at 500 kS/s | at most 150 uW | 112.7 uW | tt | schematic and OpenSTA | met |
| SNDR, DNL, missing codes, model agreement | see the specification | not built | | model | open |
| logic bench and flow | see the specification | not built | | logic | open |

Every unmet row stands in `signoff/pending` with its reason.

## Set-up and use

Two commands set up a fresh machine of this project's kind (Debian with the EDA tools and the
sky130A PDK in $PDK_ROOT, as root) and build the logic from source:

```
bash tools/setup.sh
make
```

This runs the converter on transistors at the typical corner over eight DC levels, converted
back to back, and prints the largest code error after an end-point fit:

```
signoff sim signoff/luzdriftsar.toml levels --corner tt
```

This runs the tests (the measurement package, the logic's testbench in Icarus on the RTL and on
the synthesised netlist, and the co-simulation port order in ngspice):

```
make test
```

`signoff` is a tool that the project needs and does not contain. It judges the benches, rows and
planted faults of `signoff/luzdriftsar.toml` against the specification's limits
(`signoff run signoff/luzdriftsar.toml`). Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its
reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, and the top level luzdriftsar.spice |
| rtl | sar_ctrl and its co-simulation wrapper, with the logic's testbench |
| benches | ngspice decks and command benches |
| measure | Python measurement package (end-point fit, DNL and missing codes, SNDR, code files) |
| tests | pytest tests, test cases and planted faults |
| flow | synthesis and OpenSTA scripts for sar_ctrl |
| signoff | configuration, the copied limits and the pending list |
| doc | datasheet, design notes and the design review |
