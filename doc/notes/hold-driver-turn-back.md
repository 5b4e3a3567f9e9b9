# Hold driver: a full-scale step that turned back

At B's first refresh at start-up (tt, 200 us ramp, 30 nF of line) WE_B rose from 0.27 V to 1.336 V by 562 us, fell back to 1.131 V by 582 us and reached 1.40 V only near 700 us: the startup bench's back_b_pct was 18.2 % (finding R33). Chronoamperometry reads the current right after its potential step, so the approach must not turn back.

## Cause

Two causes added up; the waveforms below are from scratch copies of the startup and step_full decks at tt with 30 nF of line, with internal nodes of the driver saved.

- The hold node overshot. Without the 500 kOhm filter ahead of the switch, the main driver overshot as B's empty hold capacitor was connected, and HOLD_B reached 1.56 V at 542 us against 1.40 V.
- The driver's output stage had no current limit. XM7 drove about 2 mA through Riso with drive at 3.2 V, deep in triode, and the output rose at about 54 mV/us, faster than the first stage can follow through the 13 pF Cc: Cc drew about 0.7 uA against the 0.58 uA that the mirror sinks. Cc's current pushed stage1 from 0.54 V to 0.99 V while XM7 was still overdriven, so when the output reached its level stage1 stood 0.4 V high and XM6 sank about 0.5 mA for 20 us until the first stage pulled stage1 back through Cc: the output turned back by a fifth of the step. On the way down the same windup, with XM6 in triode and drive near VSS, made the output overshoot its level.

## Fix

The noise filter (500 kOhm rppd ahead of each switch, merged from the noise work) removed the overshoot of the hold node. The output current limit of the hold driver (a 1/100 sense copy of each output device against a 1 uA reference) holds XM7 and XM6 near 1 mA, in saturation, and the output then slews at about 31 mV/us into 32 nF, slow enough that Cc no longer winds stage1 up. XAW clamps stage1 to about one threshold above drive at the end of a fall.

The move back in percent of the step, from the startup bench (tt, 200 us ramp, 30 nF, back_b_pct) and the step_full bench (tt, 30 nF, rising and falling step), schematic netlists:

| Design | startup | step_full up | step_full down |
|---|---|---|---|
| No filter, no limit (c9b6602) | 18.2 | 24.3 | 10.5 |
| No filter, limit and XAW | 0.093 | 0.17 | 2.09 |
| Filter, no limit (fd43afc) | 0.26 | 0.19 | 4.98 |
| Filter, limit and XAW (now) | 0.010 | 0.011 | 2.06 |

The remaining 2 % on the falling step is an overshoot past the final level, not a return towards the start. With the limit in, step_full's worst figure is 2.62 % at fast (2.71 % at ff, 3.0 V, 85 C) and startup's 0.21 %, against 5 %.
