# Whole-circuit benches still slow on the extracted hold driver: its fingers

With the resistor bodies on VSS (the note "Whole-circuit benches three times slower on the extracted hold driver"), the sign-off run on a clean clone of cbe34d3 still took 13 to 20 CPU-minutes a corner for the system bench (5 to 7 on the schematic), about 3 CPU-minutes for each mismatch sample of dac_dc (131 s on the schematic blocks) and 42.4 minutes of wall time in all. Mismatch sample 1 of dac_dc at tt stopped with a time step too small at node xf.vrefh, 3.84 s into the code run (the 383 to 384 edge).

Cause: Magic writes each finger of a drawn transistor as a device of its own. The extracted hold driver had 104 PSP instances, two drivers in every whole-circuit bench, where the schematic gives each transistor one instance with its finger count. Every instance is evaluated at every Newton step.

Fix: make pex joins the fingers of one transistor (same kind, length, gate, bulk and pair of source and drain nets) into one device whose width, finger count, junction areas and perimeters are their sums (layout/fold_fingers.py); 102 of the 104 fingers become 37 devices, and two dummies that Magic gives no source area keep their lines (the kit then works their areas out from the width). The hand runs of hold_offset and settle below joined all 104, before that rule; the signoff sim runs had the rule. hold_offset at tt and 0.4 V gave 68.297 uV on Magic's netlist and 68.299 uV joined. Bench runs at tt with the joined netlist (`signoff sim signoff/newsweep.toml BENCH --corner tt`, one ngspice thread a run, 8 runs at once): dac_dc's ten mismatch samples 856 CPU-seconds in all, about 85 s a sample, and sample 1 now runs (INL 0.0904 LSB, DNL 0.0982 LSB; a hand run of the unjoined netlist with `rshunt=1e12` had given 0.0910 and 0.0981); the system bench about 11 CPU-minutes. The figures at tt of the other benches moved by little: settle 86.755 us either way, step_full's disturbance 0.039 LSB against 0.043 LSB, droop 0.0019 LSB against 0.0021 LSB.

Before the fix, hand runs of sample 1's deck on the unjoined netlist also ran to the end with `rshunt=1e12` (1 pS from each node to ground, INL 0.0910 LSB), with 1 us code edges, or with gmin at 1e-10; none of these is in the bench.

## Operating point of the whole circuit

With the fingers joined, settle at tt lost its start: dynamic gmin, true gmin and source stepping all failed, ngspice fell back to a transient operating point, and that left the main driver unsettled (DAC_OUT at 0.56 V, WE_A at 0.30 V against 0.90 V). The run then printed that WE_A had moved by 202.9 LSB for a step of -16. More Newton iterations (itl1=500) or more gmin or source steps did not help. dac_dc and noise had met the same in earlier runs and start from a .nodeset (the note "dac_dc: mismatch sample 7 at slow stopped with a time step too small").

Fix: settle starts from the same .nodeset as dac_dc, at its start code's level. Its operating point then converges, and the step of -16 gives 86.755 us as before, in 9.5 s of CPU against 14.4 s for Magic's unjoined netlist with the same .nodeset (17.0 s without it).

With mismatch, a joined device takes one draw of the kit's statistical model for its total width and length, as a multi-finger device of the schematic does, where Magic's netlist had one draw a finger. The samples are therefore new draws: in the sign-off run of 9246082 the offsets at code 0 lie between -0.54 mV and 2.07 mV over the 30 samples of dac_dc, against -1.19 mV to 2.23 mV before. hold_drv's own offset_samples row still runs on Magic's netlist as it is.
