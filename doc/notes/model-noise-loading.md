# Model: the main driver's noise taken with the wrong load

The model's driver noise deck loaded the main driver with one switch and one hold capacitor: no second channel, no hold driver on HOLD_A and none of the analog top's wire loads. Its wideband noise at HOLD_A read 1.27 times the noise bench's at every corner (126.2 uV against 99.5 uV at tt, schematic), while the noise bench closed both switches and so put 40 pF on DAC_OUT; the fit gate allowed 25 %, so neither figure was held to the other.

Fix: model/drivers_noise.sp builds the main driver's side as the analog top does: both hold channels on DAC_OUT with the top's wire estimates, A's switch closed and B's open, each hold node on its hold driver, and the ladder's 20 kOhm ahead of INP. The hold drivers' noise comes from a second bias block, main driver and pair of hold drivers on inputs of their own. The noise bench estimates with the same switches, and the fit gate is 5 %.

After the fix and the hold input filter (model and triangle benches, and bench noise at code 256, schematic), the wideband noise above 2048 Hz at HOLD_A is 28.9 uV in the model's run at tt, against 29.1 uV that the noise bench's 29.7 uV above 1024 Hz leaves once its floor between 1024 Hz and 2048 Hz is taken out. The model's sampled noise from its fitted parameters (v_sampled_uv) is 6.20, 5.73 and 6.81 uV at tt, slow and fast, against the noise bench's vn_sampled_uv of 6.25, 5.77 and 6.88 uV: 0.7 % to 1.0 % low.

The triangle bench's v_noise_uv is one seeded draw of the same noise through the model: 6.05, 5.60 and 6.65 uV, 3.1 % to 3.3 % under the noise bench. A numpy copy of the model's noise path with the tt parameters, run with the project's seed and eight others, gave draws from 7.5 % under to 5.5 % over v_sampled_uv: the band is mostly flicker noise, and a 100 s record holds few independent bins below 1 Hz. The draw is therefore read beside v_sampled_uv, not in its place.
