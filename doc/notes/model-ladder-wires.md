# Model: the drawn ladder's wires, and the ideal DAC's ratio

The model's ladder parameters are read inside an nw_ladder instance of the sign-off netlist (model/ladder_parts.sp through model/model_params.py): each unit's resistance, and each switch from its drain to its own source over all 512 codes. At tt the model's worst INL difference from the transistor sweep was 0.0111 LSB, against 0.0405 LSB for an unparameterised ideal DAC: a ratio of 0.275, over the 0.2 of the row model_ideal_ratio (0.258 at slow; model bench, compact ladder netlist, extracted hold blocks).

Cause: the compact netlist of the drawn ladder has wires that the model's Thevenin recursion did not hold. Against the instance's own VDAC at every code (ladder alone, references without source resistance) the model without wires was 0.011 LSB off, so nearly all of the difference was in the ladder. The rails carry every leg's current: a switch's source sits up to 90 uV from its reference port (bits 5 and 7 at tt), which no single resistance per switch follows (a switch fitted with its rail scattered by 0.3 % to 1.5 % of its current). Each tap is three pieces joined by a triangle of wires of about 10 Ohm, which splits the series and leg currents.

Tried first: each leg's wire (9.6 to 14.2 Ohm) and each series unit's wire (11.3 to 12.4 Ohm, taken between the taps' leg pieces) as resistances of their own in the recursion. The difference rose to 0.033 LSB (the series wires, measured this way, scatter by 80 uV over the codes), so they were taken out again.

Fix: the model solves the ladder nodally, Kirchhoff's current law at every end, with the wires of the sign-off netlist's nw_ladder reduced to the ends of the parts it holds (model_params.wire_parameters): the three ends of each tap, the wire between each leg's two units and from its second unit to the switch that is on, and the ten and eleven ends of the high and low rails (the switches' sources and the port), each net's wires reduced to its ends by eliminating its inner nodes. The units and switches are fitted as before, and each leg is still two units, so that a leg drawn with one still shows as the model's error. The switches are taken at the resistance of their last pass's voltage, four passes. The ratio is now 0.0060 at tt, 0.0095 at slow and 0.018 at fast, the model's worst INL difference 0.00024, 0.00039 and 0.0018 LSB (model bench, compact ladder netlist, extracted hold blocks).

Tried on the way: solving the network without its legs once and the legs' currents at each code by superposition. Without its legs the taps' network floats (it reaches the rails only through them), so its nodal matrix is singular and the superposition gave levels up to 0.14 mV off; the whole network is solved at each code instead, the first time the code comes (about 18 s of Icarus for all 512 codes).
