# luzdriftsar datasheet

luzdriftsar converts one held sample in 16 cycles of an 8 MHz clock (500 kS/s). It samples on
the DAC's bottom plates, resolves bits 9 to 2 on an 8-bit binary array of MIM units and bits 1
and 0 on a 2-bit sub-DAC that drives the array's terminating unit. A two-stage preamplifier with
offset storage on the top plate and on a matched reference capacitor drives a StrongARM latch.
While the converter idles and from the last decision to the first track cycle, top and the
reference capacitor are preset to a replica of the preamplifier's common-mode level, so a
full-scale step of vin settles within the track phase. Between triggers the whole macro is
powered down, and a conversion started 2 us after release is within 2 LSB of the settled code.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V | analog and logic supply |
| vrefp, vrefn | reference | 1.4 V, 0.4 V | DAC references, 1 V range |
| vin | analog input | 0.4 V to 1.403 V | held sample, driven through 2 kOhm, held from 500 ns before the sampling edge; at most 1.7 nA in power-down |
| clk | input | CMOS | conversion clock, 8 MHz, one buf_2 input on the logic rail (1.73 fF in the typical Liberty) |
| start | input | CMOS | sampled at the rising edge of clk, held high for back-to-back conversions |
| pd | input | CMOS | power-down, active high, asynchronous |
| code[9:0] | output | CMOS | result, loaded one cycle before done rises and held until the next load, low while pd is high |
| done | output | CMOS | high for one clock after code is loaded, low while pd is high |

One LSB is 1 V / 1020 (0.98 mV), because the terminating unit is reset during sampling and does
not sample vin. Codes 1021 to 1023 lie above 1.4 V.

## Conversion sequence

| Cycle | Phase | preset | What happens |
|---|---|---|---|
| 14 (of the previous conversion) | result, track | high | the last decision is taken and code loaded at the rising edge, then track, az and preset rise |
| 15 | track | high | done is high |
| 0 | track | high | the first rising edge that sees start high, or the next cycle in back-to-back conversions |
| 1 to 2 | track | low | top and cref settle to the auto-zero level with the preamplifier's loop alone |
| 3 | sample | low | az falls at the rising edge, which samples top, and the MSB trial is loaded at the same edge; track falls at the falling edge, so b7 goes from vin straight to vrefp |
| 4 to 13 | trials | low | one bit a cycle from bit 9, latch evaluating while clk is low |

While start is low the converter idles in track with preset high. The latch is held in precharge
from cycle 14 to cycle 3, so it never kicks the stored offset. The next sample must be on vin
from the rising edge of done in back-to-back conversions, or from one cycle before start is
sampled for a single conversion.

## Sampling

The main bottom plates track vin through transmission gates of low-threshold devices, which
conduct over the whole input range at every corner. Their resistance peaks near mid-rail, where
b7's gate is 456 Ohm at tt, 1,009 Ohm at ss_cold and 327 Ohm at ff_hot, and the slowest plate
settles with a time constant of 3.5 ns or less (`switches` on commit f7ffa6e, schematic). By
calculation, the 2 kOhm source on the whole array adds about 10 ns. Top is sampled when az
falls, and the plates half a cycle later.

A step of vin kicks top and cref through the array, and the preamplifier's output common-mode
loop alone rings back from it for longer than the track phase. From the last decision to the end
of cycle 0, and while the converter idles, both nodes are therefore held on vres, a 32x replica
of the loop's vcm divider, through low-threshold switches. The loop then settles the last few
millivolts in cycles 1 and 2. The replica is off in power-down and a 1x keeper holds vres near
its level between presets. By calculation the replica draws 42 uA at tt while it is on, 32 times
the divider's 1.3 uA.

With vin held from 500 ns before the sampling edge, the sampled error, referred to vin, is at
most 0.156 LSB over full-scale steps both ways, steps into each end from mid-scale and back, and
full-scale steps as early as cycle 14. It is 0.057 LSB at tt, 0.156 LSB at ss_cold and 0.033 LSB
at ff_hot (`sampled_error` on commit f7ffa6e, transistors with the extracted array), and 0.205
LSB in the worst of three mismatch samples at ss_cold (`make crossings`, same commit). At the
crossings of the specification's ranges it is 0.042 LSB with ff at 1.7 V and 70 C, 0.032 LSB
with ss and the passives low, and 0.119 LSB with ff at 1.9 V, 70 C and the passives high, and at
most 0.149 LSB in three mismatch samples at each (`make crossings`, commit f7ffa6e). Top stays
between 0.10 V and 1.47 V from the sampling edge to the last decision. In the trials, the off
switches' leakage moves top - cref and sub by at most 0.019 LSB.

In power-down, vin draws the sampling gates' leakage alone: -0.008 nA at 0.39 V and 0.013 nA at
1.41 V at ff_hot, and -0.007 nA and 1.67 nA with ff at 1.7 V and 70 C, where the low-threshold
gates leak most (`switches` on commit f7ffa6e; `make crossings`, commit f7ffa6e).

![Gate resistance of the sampling switches](gate_resistance.png)

## Power-down

With pd high, the bias and the preamplifier are off, the latch clock is held low, every bottom
plate, top and cref are held on vrefn, the logic rail vddl is switched off by an hvt header, and
code and done are pulled low. On release the bias starts, vddl charges, and the logic's reset is
held until vddl is up. The logic then idles with preset high, so the replica brings top and
cref from vrefn to the common-mode level before the first conversion.

pd must be held high while vdd ramps up. The macro has no reset on an absolute supply level.
With pd high, vddl stays off and the logic's reset follows vdd to within 3 mV once vdd is above
0.9 V. If pd is low during the ramp, the reset is released at 0.9 V to 1.44 V of supply,
depending on the ramp rate, well below the 1.7 V minimum. With the supply settled, the reset is
released 72 ns to 102 ns after pd falls, with vddl at the full supply.

## Wake-up

The wake-up bench converts code 100, powers the macro down while vin moves to code 920, releases
pd and starts a conversion 2 us later, then repeats the sequence back to code 100. The first
code after each release (920, then 100) equals the settled code behind it at every corner
(`wakeup` at tt, ss_cold and ff_hot on commit f7ffa6e).

In the same run at tt the supply current, averaged over each clock period, is 66 uA in the
trials and 97 uA while preset is high. It falls to 0.12 uA in the first period after pd rises
and to 11 nA within 2 us, and it is back above 50 uA in the first period after release. Between
release and the first conversion the macro idles at 97 uA (175 uW), so pd should be held high
whenever no conversion follows within a few microseconds.

![Supply current and codes across power-down](wakeup.png)

## Power-down current

At 1.9 V, fast corner, 70 C, from transistors, with the logic's leakage from the fast Liberty as
a load on the gated rail:

| Source | Current |
|---|---|
| vdd (bias, comparator, preset replica, switch drivers, header and the gated logic) | 1.48 nA |
| vrefp | 0.18 nA |
| vrefn | 0.34 nA |
| total | 2.00 nA |

These are the figures of `powerdown` at ff_hot on commit 0b03edb. The logic's leakage comes from
its routed netlist. Without the header, the logic alone would leak 1,881 nW at ff_100C_1v95,
about 0.96 uA.

## Area

The DAC array is drawn (layout/dac_array.py) and measures 102.6 um x 110.8 um. The rest of the
macro is not drawn yet. Its area is estimated by doc/area_estimate.py from the device areas of
the schematics, with a factor for each kind of block, and from the die of the routed logic
(the flow run of `make` and the script on commit 0b03edb):

| Block | Area (um2) |
|---|---|
| dac_array, drawn | 11,368 |
| preamp, with the reference capacitor's 261 units and the preset replica | 13,321 |
| ref_decap | 19,500 |
| supply_decap | 8,424 |
| logic_header | 3,771 |
| bias | 480 |
| latch | 56 |
| dac_switches | 94 |
| sar_ctrl, routed die of the flow | 3,300 |
| routing and ring, 20% | 12,063 |
| macro, estimated | 72,377 |

The estimate assumes the reference capacitor drawn as its own array at the DAC's pitch, and no
MIM capacitor over active devices. Stacking the reference capacitor over the decoupling MOS
would save about 7,500 um2.

## Performance

Each figure is the worst over the tt, ss_cold and ff_hot corners unless its row names one, from
`signoff sim signoff/luzdriftsar.toml BENCH --corner CORNER` on commit f7ffa6e, one bench and
one corner a run, for the levels on commit a4548d8, which adds full-scale steps to them, and for
the power-down current, the active power and the logic's slack on commit 0b03edb, which gates
the code register's clock and rebuilds the logic's clock tree. The
plots are drawn by doc/make_plots.py from the same runs. Transistor figures come from the
schematics with the extracted DAC array in place, except the comparator's offset and noise,
whose benches put one MIM capacitor of the array's size on top. Model figures come from the
real-number model with the parameters that its bench takes at each corner from the extracted
array, the kit's mismatch model, the sampling switches, the sampled-error deck and the
comparator's block runs.

| Figure | Limit | Result | Source |
|---|---|---|---|
| SNDR, 30 kHz full-scale sine through 2 kOhm | at least 54 dB (stretch 57 dB) | 58.67 dB at ff_hot, 59.14 dB at tt, 59.44 dB at ss_cold | model, extracted array |
| DNL, 50 mismatch instances a corner | within 0.8 LSB | 0.289 LSB | model, extracted array |
| missing codes, same instances | none | none | model, extracted array |
| model against transistors, same levels, noise off | within 2 LSB | 0 LSB | model and schematic, extracted array |
| sampled value, model against transistors, same levels | within 0.1 LSB | 0.043 LSB at tt | model and schematic, extracted array |
| transfer, 17 levels after an end-point fit | within 2 LSB | 0.006 LSB at tt | schematic, extracted array |
| levels, back to back, full-scale steps both ways | within 2 LSB | 0.005 LSB | schematic, extracted array |
| first conversion 2 us after release | within 2 LSB | 0 LSB | schematic, extracted array |
| sampled error, vin held 500 ns before the sampling edge | within 0.25 LSB | 0.156 LSB at ss_cold, 0.205 LSB in a mismatch sample there (`make crossings`) | schematic, extracted array |
| comparator offset, mean and 3 sigma of 30 samples | within 2 mV | -1.04 mV to 0.68 mV at tt | schematic |
| comparator noise, .noise estimate | at most 0.35 mV rms | 0.297 mV at ff_hot | schematic |
| power-down current, 1.9 V, fast, 70 C | at most 100 nA (stretch 20 nA) | 2.00 nA | schematic, extracted array, routed logic's leakage from the fast Liberty |
| active power at 500 kS/s, tt | at most 150 uW | 147.1 uW (analog 133.2 uW, logic 13.9 uW) | schematic, extracted array, routed logic with its SPEF in OpenSTA |
| logic setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 24.40 ns and 0.178 ns | routed logic, flow run of `make` |

The active power leaves 2.9 uW of margin. Its analog part is averaged over the last four of six
conversions back to back, whose inputs sit at codes 100, 920, 300, 700, 512 and 60. The logic's
part is read by OpenSTA at tt from the netlist that the stock flow routes, with its SPEF and the
switching of 16 conversions of random levels on that netlist. Its flip-flops draw 8.3 uW, the
clock tree 3.0 uW and the other gates 2.6 uW. The code register takes a gated clock, because it
loads once a conversion. The preset replica, on for three cycles of sixteen, costs about 18 uW
(130.6 uW in total before the preset, with the logic read from its synthesised netlist, `active`
at tt on commit df1f65b).

![Transfer error](transfer_error.png)

![DNL of the worst mismatch instance](dnl_worst.png)

![Spectrum of a 30 kHz sine](sine_spectrum.png)

## Real-number model

model/luzdriftsar_model.sv models the converter for system simulation in Icarus. It runs the
conversion logic rtl/sar_ctrl.sv as it is, lets each main bottom plate settle towards vin
through 2 kOhm and its own sampling gate, balances the charges of top and sub with every unit of
the array, and decides against the comparator's offset and a seeded Gaussian noise at each
decision. At the sampling edge the main plates sit the source's drop away from vin and top a
residue away from its auto-zero level, both interpolated against the step of vin since the last
sample in a table that the sampled-error deck gives at the bench's corner. Its ports are those
of the macro, except that vin is a real and the supplies and references come from its parameter
file.

| Plusarg | Meaning |
|---|---|
| +parameters=FILE | parameter file, as model/model_params.py writes it |
| +seed=N | seed of the comparator noise |
| +noise_off | no comparator noise |

The parameter file holds every unit and wiring capacitance of the extracted array, the gate
resistance of each main bit over the input range, the table of source drop and residue against
the step, and the comparator's offset and noise, each from a block run at the corner. On the
levels its sampled value agrees with the transistors' to 0.051 LSB at every corner and crossing
(`levels` on commit a4548d8), and a copy whose model has no track phase misses that row (0.304
LSB at tt, commit ad0d23d).