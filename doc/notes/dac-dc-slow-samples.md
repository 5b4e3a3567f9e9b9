# Whole-circuit DC bench: slow-corner samples over their CPU budget

In the sign-off run, five of the ten mismatch samples at the slow corner took 2 to 12 minutes against the plan's one CPU-minute a sample, 72 of the run's 149 CPU-minutes. Newton did not converge from the previous point of the code sweep, and each such point fell back to dynamic gmin stepping of the whole circuit from nothing, 273 times in the worst sample. Tighter or looser abstol, vntol and reltol, pivrel, a larger gmin, shunts on every node (1 TOhm, and gshunt up to 1 nS), the starting guess, the wire loads, itl2 of 200 and 1000 and node damping did not remove the fallbacks.

Cause: the fallbacks come only where a bit rises, and in a given draw always at the same level shifter. In slow sample 7 it is the shifter of bit 0, which rises 256 times in the sweep. Runs by hand of that sample's deck, cut down in scratch, showed it. With the ladder, drivers and hold channels replaced by resistors, the kit buffers and level shifters alone still fell back at every rising edge of bit 0 and at no other bit. With gmin stepping, source stepping and the transient fallback turned off, the operating point of code 1, started from code 0 in that cut-down deck, stopped with OUTP of that shifter jumping between -50 V and -0.3 V from one Newton iteration to the next, and OUTN near 0.05 V. When the input rises, XM4 lets go of OUTP before XM6 takes it, so for a Newton step OUTP is held by leakage alone, and the step drives it below VSS. That forward biases the drain junction of XM4, and as the kit's PSP model has no junction limiting, Newton circles there. A deck of one kit buffer and one shifter fell back in 5 of 250 draws at the slow corner. In those five, giving XM4 a drain junction of no area (scratch only) removed every fallback, and doing the same to XM3 left them in three. The circuit itself is not at fault: each code's DC solution is well conditioned, and in a transient this shifter flips in 2.8 ns (slow sample 7).

Three fixes were tried first, in scratch.

1. Two NMOS followers in the shifter, gated by the input and its complement, lift the node that the input releases. They removed every fallback of the buffer and shifter decks (40 draws of nine pairs). In the whole circuit the slow samples then took 32 s to 83 s, but one took 472 s, because the shifter's Newton path still threw the ladder switches and the drivers into fallbacks of their own, and one fell back to a transient operating point and gave an INL of 108 LSB. The two devices also move every later mismatch draw. Not taken.
2. A reflected Gray code halves the rising edges of bit 0, and it halved the fallbacks (18 in place of 34 over codes 0 to 63 of slow sample 7). Not enough.
3. Lowering VDDD for one point before each code made the fallbacks more frequent.

Fix: the bench steps the code in a transient. Each bit is a pulse source that counts in binary, with a dwell of 10 ms a code and 100 ns edges, and at each edge the node capacitances keep every Newton step small. Truncation error control is off (trtol of 1e6), so the step doubles after each edge, and the integration is backward Euler, which at steps of milliseconds lands on the DC solution. Each code is read at the end of its dwell, and the bench withholds the figures if any code moves by more than 2 uV between the middle and the end of its dwell, as it does when code 0 does not repeat. Two settings failed on the way and the check caught both: second-order gear left the middle of 45 dwells 6 uV off their end and the final code 0 82 uV off, and a dwell of 2 ms left a code 780 uV off.

The figures are those of the DC sweep, from the dac_dc runs of the schematic with 10 mismatch samples. The worst DNL is 0.1613, 0.1617 and 0.1612 LSB and the worst INL 0.1173, 0.1165 and 0.1718 LSB at tt, slow and fast. Each sample's figures agree with the DC sweep of the same draw within 0.0004 LSB, except the INL of slow sample 2. There the DC sweep put code 351 of output A 77 uV off after a gmin fallback, and gave 0.0613 LSB. The transient gives 0.0476 LSB, and a separate operating point at code 351 with reltol of 1e-7 agrees with it. Every code is at rest within 0.32 uV, and code 0 repeats within 0.001 uV.

The table below gives the CPU seconds of each sample, from runs by hand with /usr/bin/time of the decks that signoff wrote, one thread each, two at a time. Before is the DC sweep and after the transient, on the same netlists and draws.

| Sample | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 1 | 40 | 56 | 58 | 47 | 42 | 53 |
| 2 | 31 | 49 | 305 | 52 | 47 | 50 |
| 3 | 17 | 52 | 100 | 50 | 48 | 52 |
| 4 | 20 | 55 | 108 | 49 | 46 | 51 |
| 5 | 33 | 56 | 465 | 52 | 51 | 54 |
| 6 | 41 | 55 | 69 | 51 | 48 | 52 |
| 7 | 65 | 50 | 501 | 57 | 42 | 46 |
| 8 | 24 | 49 | 248 | 53 | 45 | 45 |
| 9 | 18 | 54 | 111 | 52 | 52 | 44 |
| 10 | 234 | 56 | 43 | 52 | 53 | 44 |
| all ten | 523 | 531 | 2007 | 516 | 474 | 490 |

A sample now takes 44 s to 57 s at every corner, whatever its draw, and the three corners together take 26 CPU-minutes in place of 50. A sample whose shifters all converge is slower than before, up to 52 s at tt against 17 s, the price of about 23 time points a code. The only gmin stepping left is that of the initial operating point.
