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

## Performance

The figures are in the results table of the README, each with the run that made it.
