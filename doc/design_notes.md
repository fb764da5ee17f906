# Design notes

Failures met while bringing up the first transistor cut, with their cause and fix. Every figure here comes from the schematic (no layout exists yet), and names the bench or deck that made it.

## Ring load and pull-up length

- With 1.5 by 1.5 um MIM loads and 0.5 um pull-ups the ring ran at 4.6 MHz at code 28 (tt core deck, 27 C), far below the 9.77 MHz target.
- Removing the MIM loads altogether did not make it faster. The nodes then never fell far enough for the next pull-up to win quickly, and the ring dropped into a slow mode near 0.8 MHz with the trigger stuck.
- Fix: pull-ups of 0.42/0.15 um, which trip at a lower source-gate voltage with less gate load, and a MIM load of 1.15 by 1.15 um on every node. The ring then ran at 10.1 MHz at code 28 (same deck).

## Stress power of 10.7 uW

- The first power run gave 10,657 nW in stress mode against the 30 nW row (power bench, tt).
- Cause: the inverter after the trigger latch sat on VDD while its input came from the switched ring rail, which floats in stress. It drew crowbar current all through the stress.
- Fix: that inverter became a NAND with RING_EN, so its pull-down stack is cut whenever the ring is off. The stress power fell to 6.2 nW (power bench, tt).

## Trim DC sweep returned picoamps at random codes

- The trim bench's operating points gave 20 pA to 30 nA at codes where 30 to 400 nA was expected, and ngspice reported a singular matrix.
- Cause: the 20 fF wire load of RING_OUT had been written as a series capacitor to the clock pin, so the pin had no DC path and every operating point fell back to gmin stepping.
- Fix: the wire is a shunt capacitor on RING_OUT, which drives the clock buffer directly.

## Trim LSB step of 0.5 LSB at 100 C

- At tt and 100 C the least step was 0.50 LSB and the code-0 current 30 nA (trim bench, first cut).
- Cause: the branch switches were 0.15 um long. An open branch leaked about 3 nA from its units at VDD into the ring bias node, so each bit was worth less than its units.
- Fix: 1 um switches. The least step became 0.97 LSB at 0, 27 and 100 C (trim bench, tt).

## Trigger missed toggles at 100 C and at ff_hot

- At tt, 100 C and 66 mV the ring ran at 4 MHz but RING_OUT stayed high (sens bench at tt and 100 C, last shift). The latch output B had a pull-down starved at IRING and could not follow the short high pulse of A.
- At ff_hot the ring nodes swing only from 1.9 V down to about 1.05 V, because each node falls for just one stage delay before its input returns. A trigger whose stages switch near mid-rail never toggled (supply and ripple benches at ff_hot, first cut).
- Fix: every trigger stage now trips one PMOS source-gate voltage below VDD, as a ring stage does. The input stage has a pull-up four times a ring pull-up against a 3 IRING starver, the forward inverter has a full pull-up against a 2 IRING starver, and the latch feedback stays at IRING/2. A and B then swing rail to rail at ff_hot and at tt with 100 C and 66 mV (core deck at each).

## Frequency scatter from the time step

- Single ring periods scattered by up to 90 % with a 4 ns step ceiling, and by 1.5 % with 1 ns, against 0.01 % with 0.5 ns (tt core deck, code 28).
- Fix: every frequency measurement of the core benches runs with a 0.5 ns step.
- The sensor bench cannot afford that step through its 256 us settle, so it runs with a 100 ns ceiling and single periods in the gate scatter by about 3 % (sensor bench, tt). The count is taken over the whole gate, and the count row compares it with the RING_OUT edges of the same waveform. A train of source breakpoints was tried to hold the step near the ring, but a pulse with zero width sets no breakpoints in ngspice and one with a width makes the step ten times finer than needed.

## Bench faults

- The bias generator of the first benches had a PMOS from VDD straight onto the IBIAS line, which fed 7.8 uA into the core and ran the ring at 180 MHz (power bench). It was removed, so IBIAS comes from a 1:1 PMOS mirror through a series switch.
- ngspice's notes on stderr landed inside printed values when both streams shared one file, which lost one code of the trim sweep. The measurement package now keeps the two streams apart.
- ngspice's Icarus link holds each d_cosim port in one 32-bit word, so cal_in and cal_count do not cross into the analog benches. The Icarus testbench covers both.

## Trim MSB step sigma of 0.28 LSB

- With units of 1 by 8 um the step from code 31 to 32 had a sigma of 0.28 LSB over the 20 fixed seeds (trim bench, tt), above the 0.25 LSB that keeps a negative step near 4 sigma.
- Fix: units of 1 by 12 um. The sigma fell to 0.22 LSB and the least step over the 20 samples to 0.53 LSB (trim bench, tt). VBP then carries about 13 pF of gate capacitance, which slews at 4 IDUT and still settles inside the 256 us default (see the wake run below).

## Bench times

Wall times of one run at tt on the schematic, taken with about eight runs sharing the eight cores, as in CI.

| Bench | Time at tt | Ring-running time in the run |
|---|---|---|
| sensor | 360 s | two reads of 8 + 16 us |
| sens | 689 s | twelve runs of 25 cycles, 3 to 13 us each |
| supply | 317 s | trim probe, then four runs of 25 cycles |
| ripple | 489 s | trim probe, 212 cycles with and without ripple, one slope run |
| trim | 178 s (54 s for a mismatch sample, which skips the ring runs) | three runs of 6 us |
| power | 77 s | 5.3 us measure, then 34 us of stress |

## Recorded runs

- Wake (`make wake`, bench wake at ss_cold with 66 mV, schematic): after stress, the default settle of 256 cycles gives an IRING of 47.695 nA averaged over the gate, against 47.702 nA after a settle of 2048 cycles, a difference of 0.014 %. VBP at the opening of the gate agrees within 1 uV. The counts are 32 and 32 in the 16-cycle gate, and the ring frequencies 2.0296 and 2.0273 MHz, which differ by less than the period scatter of the sensor bench's time step.
- Trigger (`make trigger`, bench trigger at ss_cold and ff_hot, schematic): at the least ring current (code 16 with 66 mV) and the most (code 63 with no shift), RING_OUT toggles once per ring cycle at both corners: 9 of 9 and 113 of 113 cycles at ss_cold, 27 of 27 and 234 of 234 at ff_hot.
