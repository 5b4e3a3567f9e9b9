# Drawn ladder: Magic's resistance network too slow for the whole-circuit benches

With the drawn ladder extracted with resistance in the main configuration, the settle bench at tt took 79 s against 5 s on the schematic, and one dac_dc sample took 7.5 minutes. The iteration and time-point counts were the same as on the schematic, so each Newton iteration cost about fifteen times more. Magic's netlist has 2,077 wire resistors down to a few milliohms and 1,245 capacitors, most of them coupling capacitors between nets. Splitting the schematic's switches into single fingers, as Magic extracts them, cost nothing (5.2 s). Dropping every capacitor brought the run to 17 s, grounding the coupling capacitors to 18 s, and shorting the resistors under 2 Ohm to 13 s; pivot tolerances did not help. KLU took the settle run to 16 s with the same result, but gave 286 LSB of INL on the dac_dc sweep, so it was not used.

Fix: the main configuration takes a compact wired netlist (layout/ladder_compact.py, built by make layout), which has the schematic's devices, one resistor for each stretch of the wire budget that the layout script computes from the drawn geometry (57 in all), and Magic's capacitance summed net by net. The settle run takes 11 s on it. The ladder's own configuration is still judged on Magic's netlist, and its ladder_dc bench runs the compact netlist beside it: their INL agrees within 0.009 LSB at tt, slow and fast, against a row of 0.025 LSB.
