# Sign-off run over 30 minutes

With the hold driver's fingers joined (the note "Whole-circuit benches still slow on the extracted hold driver: its fingers"), the sign-off run (`make test` in .ci/run on a clean clone of 9246082, 8 cores) ended with all four configurations at SIGNOFF PASS after 30.9 minutes and 157 CPU-minutes, against 42.4 minutes and 231 CPU-minutes before. Still over the 30 minutes.

Cause, read from the start and end of each run folder of that run: the build (`make all`) took 4.0 minutes, the three layouts drawn one after another (the hold driver's 40 kit PCells alone about 100 s, one KLayout call each) and then extracted. signoff starts the runs of a configuration in the order of its rows, the locked rows first, not in the order of its benches: dac_dc's 30 runs started first, and the three system runs (11 to 13 minutes each) only 9.1 minutes into newsweep's spec check, which they ended at 22.3 minutes; from about 16 minutes on, most cores were idle. The faults took 4.6 more minutes, leg_unit's rebuild of the ladder and its model runs being the longest.

Fix: `make all` builds the three blocks four jobs at a time (1.9 minutes on a loaded machine against 4.0; each block has its own PCell folder, so the race of the note "Layout scripts: a kit PCell that failed when another KLayout ran at once" cannot come back), and the Makefile runs the ladder, hold and hold_drv configurations at lower priority (nice 10), so that newsweep's runs, the system runs among them, start sooner and the smaller configurations fill the idle cores.

The sign-off run on a clean clone of 441ef8a, with both changes and with the second release's sequencer and sawtooth bench in, ended SIGNOFF PASS in all four configurations after 25.4 minutes and 154 CPU-minutes: the build took 1.8 minutes, newsweep's spec check 19.2 and its faults about 5.

With the second release's sequencer, the sawtooth bench and the model's benches (model, model_time and the 100 s triangle, sawtooth and single ramp), the sign-off run on a clean clone of 7604926 ended SIGNOFF PASS in all four configurations after 29.1 minutes and 202 CPU-minutes: within 30 minutes, with little to spare, and over the 150 CPU-minutes. Its spec check took 23.3 minutes.
