# Sampled noise: the hold capacitors folded the main driver's wideband noise into the band

In operation each 20 pF hold capacitor takes a sample of DAC_OUT once a frame (2048 frames a second, 122 us of tracking), so whatever HOLD_A carries above the 1024 Hz Nyquist frequency folds into 0.1 Hz to 10 Hz. The noise bench estimated this with both switches closed, which puts 40 pF on DAC_OUT and reads low. With A's switch closed and B's open, as in operation, the estimate at code 256 (bench noise, schematic) was 13.4 uV at tt: 5.5 uV in the band at WE_A and 12.2 uV folded from 124 uV rms above 1024 Hz at HOLD_A. DAC_OUT was flat at about 184 nV/rtHz up to 100 kHz, and only the switch resistance (a few kOhm) and 20 pF limited HOLD_A's bandwidth.

Cause: at tt, of the 124 uV above 1024 Hz, the bias core (XM1, XM3, XM4, XR1, XM5, XM2) and the main driver's mirror diode and tail made about 95 uV, fed through the tail and XM7 into the second stage; the main driver's degeneration (XR1, XR2), mirror degeneration (XR3, XR4), zero resistor (XRZ) and input pair made about 80 uV.

Fix: a 500 kOhm rppd (XRF) ahead of each hold switch, a pole near 16 kHz with the 20 pF, and a 1 MOhm, 5 pF filter (XRB, XCB) on the main driver's bias line to the tail and XM7. With the filter in, the rppd ahead of the switch sets the capacitor's kT/C noise (13.6 uV of the 29.7 uV above 1024 Hz at tt), the main driver's resistors and input pair make most of the rest, and no bias core device gives more than 2.1 uV.

The sizes came from scratch copies of the noise bench at code 256 with B's switch open (schematic). The plan's budget was 3 uV folded wideband and 1.5 uV folded kT/C, 7 uV in all, so the 400 kOhm of the plan missed at fast, and the bias filter alone could not close the gap. The attempts, as sampled estimate (folded part in brackets), were:

- 400 kOhm alone: 6.44 uV (3.31) at tt and 7.13 uV (3.87) at fast; 3.55 uV folded wideband at fast without kT/C.
- 400 kOhm with an ideal 1 nF on the bias line, the most that a bias filter can do: 7.00 uV (3.62) at fast.
- 400 kOhm with 2 MOhm and 10 pF: 7.00 uV at fast.
- 470 kOhm with 2 MOhm and 10 pF: 6.90 uV (3.43) at fast.
- 500 kOhm with 2 MOhm and 10 pF: 6.24, 5.77 and 6.87 uV at tt, slow and fast.
- 500 kOhm with 1 MOhm and 10 pF: 6.87 uV at fast; with 1 MOhm and 5 pF: 6.88 uV at fast, the one kept.

The signoff runs of the noise bench after the fix (schematic, codes 0, 256 and 511) give vn_sampled_uv 6.22 to 6.28 uV at tt, 5.74 to 5.82 uV at slow and 6.85 to 6.91 uV at fast, with the folded part 2.90 to 3.40 uV. The track-mode vn_uv moved from 5.52 to 5.53 uV at tt code 256 (XRF's own thermal noise, about 91 nV/rtHz below its pole).

The series resistor lengthens the track window's time constant to 10 us at tt (twelve in the window). It took the load of the hold capacitors off the main driver, so main_pm with both capacitors switched on rose from 70.4 deg to 86.7 deg at tt.

With B's switch open HOLD_B has no DC path. The bench now sets `.option rshunt=1e12` for the sampled runs only, as main_pm does, and fails if WE_A moves by more than 100 uV when B opens (it moves 4 uV to 12 uV); the operating point converges by gmin stepping without the transient fallback. HOLD_B then rests where its leakage leaves it (13 mV at tt, 0.39 V at fast). The band at WE_A with B open reads within 0.1 % of the track-mode figure with both switches closed; no run held HOLD_B at other levels.
