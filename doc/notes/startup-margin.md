# Start-up margin and the held-level disturbance

With the first hold driver the start-up bench gave 802 us at tt, 873 us at slow and 724 us at fast, and 902 us at the crossing of ss, 3.0 V and 85 C with the passives at wcs, against a target of 800 us. B's first refresh starts about 535 us after the ramp begins (555 us at the crossing), and the hold driver then settles its full-scale step almost linearly with a time constant near 40 us. The unity-gain frequency of the hold loop (4.4 kHz at tt, 3.5 kHz at the crossing, Cc of 22 pF) set the start-up time. The same slow settling left the driver 12 to 54 LSB short when B's switch opened (in a scratch bench of the driver and its hold switch alone), and the input stage, still settling, moved HOLD_B by 0.12 LSB at tt with 30 nF of line (finding R14). On the full-scale step bench the first driver moved HOLD_A by 0.28 LSB at fast, over the 0.25 LSB that the project allows.

Each attempt below changed the hold driver only. Start-up figures are from the startup bench on the schematic netlists with the 200 us ramp (the 10 us ramp releases reset earlier and is never the worst), the worse of 1 pF and 30 nF of line, at tt, slow, fast and the crossing (slow corner at 85 C).

## Attempt 1

Cc cut from 22 pF to 13 pF with the zero resistor raised from 410 kOhm to 600 kOhm, and XN10 narrowed from 8.6 um to 5 um to raise the output-stage current for phase margin at 30 nF.

Start-up was 730 us at tt, 783 us at slow, 643 us at fast and 804 us at the crossing, where 30 nF of line was the worse case. In a scratch copy of the hold_pm deck the margin at 30 nF fell to 66.7, 71.4 and 61.8 degrees (tt, slow, fast), and each driver drew about 11 uA more at tt. With 30 nF the output stage sources into the line through Riso with the loop saturated, gate_p runs far below its quiescent level and is pulled back by 40 nA only, and the output overshoots by 150 mV while both output devices conduct.

## Attempt 2

The zero resistor was lowered to 520 kOhm and Riso from 2 kOhm to 1.3 kOhm, which raises the peak source current into the line, and XN10 was narrowed to 4.5 um.

Start-up was 700.5 us at tt, 754.9 us at slow, 638.4 us at fast and 775.6 us at the crossing. The other rows, by their benches at tt, slow and fast: hold_pm at 30 nF 67.7, 72.1 and 63.0 degrees; settle 75.0, 78.3 and 70.9 us; noise 5.55, 5.21 and 6.01 uV; main_pm 68.0 degrees worst, unchanged; droop 0.0084, 0.0036 and 0.099 LSB. The supply current rose from 91.0 uA to 121.7 uA at tt.

## Attempt 3

The current was taken back through the class-AB balance. XP12 was widened from 9 um to 12 um and XN10 set to 5 um, so that most of the floating pair's current runs in XNF (28 nA of 40 nA at tt, XPF no lower than 6.8 nA at any corner in the scratch operating points). gate_p then follows stage1 with more gain, which raised the margin at 30 nF at a lower output current than attempt 2.

Start-up is 700.5 us at tt, 754.9 us at slow, 638.4 us at fast and 775.6 us at the crossing; 1 pF of line is now the worse case, or equal to 30 nF, everywhere. The other rows, by their benches at tt, slow and fast:

| Row | tt | slow | fast | First driver |
|---|---|---|---|---|
| hold_pm at 30 nF, worst level (deg) | 67.3 | 72.1 | 62.3 | 68.5, 72.1, 64.8 |
| settle (us) | 78.5 | 79.8 | 72.4 | 122.3, 114.3, 120.2 |
| noise (uV) | 5.55 | 5.21 | 6.01 | 5.55, 5.21, 6.00 |
| main_pm (deg) | 70.4 | 72.4 | 68.0 | unchanged |
| droop (LSB) | 0.0084 | 0.0041 | 0.099 | 0.0041, 0.0036, 0.092 |
| supply current (uA) | 108.2 | | | 91.0 |
| system track_err (LSB) | 0.0079 | | | 0.025 |

At the crossings hold_pm at 30 nF is 61.8 degrees at ff, 3.0 V, 85 C and 69.4 degrees at ss, 3.0 V, 85 C.

The droop figure grew, but the hold capacitor's own droop did not. The droop bench reads WE_A from 50 us after the switch opens, and the first driver was still recovering from the opening step then, by 18 uV over the millisecond at tt and in the opposite sense to the leakage, which hid most of the 25 uV by which HOLD_A itself moved. The new driver recovers faster, so WE_A now shows more of the real droop. At fast HOLD_A moves by 0.103 LSB in both drivers.

The held-level disturbance, now printed by the startup bench, is at most 0.028, 0.049 and 0.037 LSB (tt, slow, fast) with 30 nF of line over both ramps and both channels, against 0.123, 0.122 and 0.065 LSB with the first driver at the 200 us ramp. The step_full bench (full-scale step on A with the sequencer running and 30 nF of line) gives settling of 255.7, 285.9 and 241.4 us and a disturbance of 0.049, 0.044 and 0.110 LSB, against 310.3, 367.8 and 353.5 us and 0.111, 0.155 and 0.277 LSB with the first driver.

The driver now draws about 47 uA at tt against 40 uA in the plan's current budget, and the supply current is 108.2 uA of the 150 uA limit.
