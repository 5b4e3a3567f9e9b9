# Compact ladder netlist: the wire budget missed what Magic charges

compact_inl held the compact's INL within 0.025 LSB of Magic's, but the schematic with no wire at all was within 0.011 LSB, so the row could not fail (design review R26). Judged as a ratio (the compact's error against Magic over Magic's shift from the schematic, both from ladder_dc), the compact of the old budget gave 0.72 at tt.

Causes, each found by comparing the budget's resistance between two device terminals with the same two-point resistance solved on Magic's netlist:

- The budget stopped at the drain strap and at the source bus. Magic charges each diffusion contact 17 Ohm and the metal1 finger over it; a two-finger switch missed 3 to 4 Ohm. It also charges each unit's contact bar at 15 Ohm a cut (1.5 Ohm a head), which its netlist takes back from the unit with postsim=1.
- Each rail was a resistor from the port to each switch. The rails are shared: even with every other net exact, rails written that way left a ratio of 0.67 (a linear DC model of the ladder on Magic's netlist, which gives the same INL as ladder_dc to within 1 %).
- Magic takes diffusion as a conductor, so the n-tap under the VREFH bus joins the whole bus through its contacts; the budget's VREFH stretches were 0.3 to 0.7 Ohm too high.

Fix: layout/nw_ladder.py now builds each net's wire from the drawn shapes (heads, drops and cuts as resistors; tracks, straps, buses, rails and the n-tap as lines with a node wherever something joins them; each finger's metal over its contacts as a line) and reduces it to the net's ends. The compact takes those resistors, and its units carry postsim=1 as Magic's do. Every one of the 165 stretches is now within 0.1 Ohm of Magic, and ladder_dc gives a ratio of 0.106 at tt and fast (runs sim-ladder_dc-tt-2 and sim-ladder_dc-fast-2, extracted ladder).
