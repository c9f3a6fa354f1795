# luzdriftsar datasheet

luzdriftsar converts one held sample in 16 cycles of an 8 MHz clock (500 kS/s). It samples on
the DAC's bottom plates, resolves bits 9 to 2 on an 8-bit binary array of MIM units and bits 1
and 0 on a 2-bit sub-DAC that drives the array's terminating unit. A two-stage preamplifier with
offset storage on the top plate and on a matched reference capacitor drives a StrongARM latch.
Between triggers the whole macro is powered down, and a conversion started 2 us after release is
within 2 LSB of the settled code.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V | analog and logic supply |
| vrefp, vrefn | reference | 1.4 V, 0.4 V | DAC references, 1 V range |
| vin | analog input | 0.4 V to 1.403 V | held sample, driven through 2 kOhm, held from 500 ns before the sampling edge |
| clk | input | CMOS | conversion clock, 8 MHz |
| start | input | CMOS | sampled at the rising edge of clk, held high for back-to-back conversions |
| pd | input | CMOS | power-down, active high, asynchronous |
| code[9:0] | output | CMOS | result, loaded one cycle before done rises and held until the next load, low while pd is high |
| done | output | CMOS | high for one clock after code is loaded, low while pd is high |

One LSB is 1 V / 1020 (0.98 mV), because the terminating unit is reset during sampling and does
not sample vin. Codes 1021 to 1023 lie above 1.4 V.

## Conversion sequence

| Cycle | Phase | What happens |
|---|---|---|
| 14 (of the previous conversion) | result, track | the last decision is taken and code loaded at the rising edge, then track and az rise |
| 15 | track | done is high |
| 0 to 2 | track | cycle 0 is the first rising edge that sees start high |
| 3 | sample | az falls at the rising edge, which samples top; track falls at the falling edge |
| 4 to 13 | trials | one bit a cycle from bit 9, latch evaluating while clk is low |

The latch is held in precharge from cycle 14 to cycle 3, so it never kicks the stored offset. The
next sample must be on vin from the rising edge of done in back-to-back conversions, or from one
cycle before start is sampled for a single conversion.

## Sampling

The main bottom plates track vin through transmission gates of low-threshold devices, which
conduct over the whole input range at every corner. Their resistance peaks near mid-rail, where
b7's gate is 456 Ohm at tt, 1,009 Ohm at ss_cold and 327 Ohm at ff_hot, and the slowest plate
settles with a time constant of 3.5 ns or less (`switches` in the CI run of commit 3a8bf4f,
schematic). By calculation, the 2 kOhm source on the whole array adds about 10 ns. Top is sampled when az falls, and the plates half a cycle later.

With vin held from 500 ns before the sampling edge, a full-scale step leaves at most 0.247 LSB of
sampled error at the three corners (0.247 LSB at tt, 0.245 LSB at ss_cold, 0.027 LSB at ff_hot,
`sampled_error` in the CI run of commit 3a8bf4f, transistors with the extracted array). Most of it is the
preamplifier's output common mode, still settling in auto-zero, drawing current from vin through
the 2 kOhm source. With ff at 1.9 V and 70 C and the passives at their high corner the figure is
0.340 LSB (`make crossings`, commit 81c52aa). In the trials the off gates'
leakage moves the held plates by under 0.001 LSB at every corner (CI 3a8bf4f) and crossing
(`make crossings`, commit 81c52aa).

![Gate resistance of the sampling switches](gate_resistance.png)

## Power-down

With pd high, the bias and the preamplifier are off, the latch clock is held low, every bottom
plate, top and cref are held on vrefn, the logic rail vddl is switched off by an hvt header, and
code and done are pulled low. On release the bias starts, vddl charges, and the logic's reset is
held until vddl is up. The first track phase then restores top from vrefn.

pd must be held high while vdd ramps up. The macro has no reset on an absolute supply level.
With pd high, vddl stays off and the logic's reset follows vdd to within 3 mV once vdd is above
0.9 V. If pd is low during the ramp, the reset is released at 0.9 V to 1.44 V of supply,
depending on the ramp rate, well below the 1.7 V minimum. With the supply settled, the reset is
released 72 ns to 102 ns after pd falls, with vddl at the full supply.

## Wake-up

The wake-up bench converts code 100, powers the macro down while vin moves to code 920, releases
pd and starts a conversion 2 us later, then repeats the sequence back to code 100. In the CI run of
commit 0eb5aba at tt, the supply current, averaged over each clock period, falls from about
60 uA to 0.1 uA in the first period after pd rises and to 10 nA within 2 us. It is back above
50 uA within 0.3 us of release. The first code after each release (920, then 100) equals the
settled code behind it at every corner.

![Supply current and codes across power-down](wakeup.png)

## Power-down current

At 1.9 V, fast corner, 70 C, from transistors, with the logic's leakage from the fast Liberty as
a load on the gated rail:

| Source | Current |
|---|---|
| vdd (bias, comparator, switch drivers, header and the gated logic) | 7.97 nA |
| vrefp | 1.23 nA |
| vrefn | 0.82 nA |
| total | 10.0 nA |

These are the figures of the powerdown bench in the CI run of commit 0eb5aba. Without the
header, the logic alone would leak 1,546 nW at ff_100C_1v95, about 0.8 uA.

## Area

The DAC array is drawn (layout/dac_array.py) and measures 102.6 um x 110.8 um. The rest of the
macro is not drawn yet. Its area is estimated by doc/area_estimate.py from the device areas of
the schematics, with a factor for each kind of block, and from the die of the routed logic in
the CI run of commit 0eb5aba:

| Block | Area (um2) |
|---|---|
| dac_array, drawn | 11,368 |
| preamp, with the reference capacitor's 261 units | 11,582 |
| ref_decap | 19,500 |
| logic_header | 3,771 |
| bias | 480 |
| latch | 56 |
| dac_switches | 94 |
| sar_ctrl, routed die of the flow | 3,822 |
| routing and ring, 20% | 10,135 |
| macro, estimated | 60,807 |

The estimate assumes the reference capacitor drawn as its own array at the DAC's pitch, and no
MIM capacitor over active devices. Stacking the reference capacitor over the decoupling MOS
would save about 7,500 um2.

## Performance

Each figure is the worst over the tt, ss_cold and ff_hot corners unless its row names one, from
`signoff run` in the CI run of commit 0eb5aba (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean
clone). Transistor figures come from the schematics with the extracted DAC array in place, except
the comparator's offset and noise, whose benches put one MIM capacitor of the array's size on
top. Model figures come from the real-number model with the parameters that its bench takes at
each corner from the extracted array, the kit's mismatch model, the sampling switches and the
comparator's block runs.

| Figure | Limit | Result | Source |
|---|---|---|---|
| SNDR, 30 kHz full-scale sine through 2 kOhm | at least 54 dB (stretch 57 dB) | 58.57 dB at ff_hot, 58.98 dB at tt, 59.29 dB at ss_cold | model, extracted array |
| DNL, 50 mismatch instances a corner | within 0.8 LSB | 0.297 LSB | model, extracted array |
| missing codes, same instances | none | none | model, extracted array |
| model against transistors, same levels, noise off | within 2 LSB | 0 LSB | model and schematic, extracted array |
| sampled value, model against transistors, same levels | within 0.5 LSB | 0.302 LSB at tt | model and schematic, extracted array |
| transfer, 17 levels after an end-point fit | within 2 LSB | 0.006 LSB at tt | schematic, extracted array |
| levels, back to back, full-scale steps | within 2 LSB | 0.003 LSB | schematic, extracted array |
| first conversion 2 us after release | within 2 LSB | 0 LSB | schematic, extracted array |
| sampled error, vin held 500 ns before the sampling edge | within 0.25 LSB | 0.247 LSB at tt (CI 3a8bf4f) | schematic, extracted array |
| comparator offset, mean and 3 sigma of 30 samples | within 2 mV | -0.90 mV to 0.90 mV at ff_hot | schematic |
| comparator noise, .noise estimate | at most 0.35 mV rms | 0.305 mV at ff_hot | schematic |
| power-down current, 1.9 V, fast, 70 C | at most 100 nA (stretch 20 nA) | 10.0 nA | schematic, extracted array, fast Liberty |
| active power at 500 kS/s, tt | at most 150 uW | 129.6 uW | schematic, extracted array, OpenSTA |
| logic setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 24.02 ns and 0.236 ns | routed logic |

![Transfer error](transfer_error.png)

![DNL of the worst mismatch instance](dnl_worst.png)

![Spectrum of a 30 kHz sine](sine_spectrum.png)

## Real-number model

model/luzdriftsar_model.sv models the converter for system simulation in Icarus. It runs the
conversion logic rtl/sar_ctrl.sv as it is, lets each main bottom plate settle towards vin through
2 kOhm and its own sampling gate, balances the charges of top and sub with every unit of the
array, lets top relax towards its auto-zero level in track with the loop's time constant, and
decides against the comparator's offset and a seeded Gaussian noise at each decision. Its ports
are those of the macro, except that vin is a real and the supplies and references come from its
parameter file.

| Plusarg | Meaning |
|---|---|
| +parameters=FILE | parameter file, as benches/model_params.py writes it |
| +seed=N | seed of the comparator noise |
| +noise_off | no comparator noise |

The parameter file holds every unit and wiring capacitance of the extracted array, the gate
resistance of each main bit over the input range, the auto-zero time constant, and the
comparator's offset and noise, each from a block run at the corner. The restore of top is one
time constant fitted to the restore deck, so the ringing of the output common mode after a
full-scale step, which the transistors show as up to 0.25 LSB of sampled error, is not in the
model (see the sampled-value agreement row).
