# Model: the drawn ladder's wires, and the ideal DAC's ratio

The model's ladder parameters are read inside an nw_ladder instance of the sign-off netlist (model/ladder_parts.sp through model/model_params.py): each unit's resistance, and each switch from its drain to its own source over all 512 codes. At tt the model's worst INL difference from the transistor sweep is 0.0111 LSB, against 0.0405 LSB for an unparameterised ideal DAC: a ratio of 0.275, over the 0.2 of the row model_ideal_ratio (model bench, tt, compact ladder netlist, extracted hold blocks).

Cause: the compact netlist of the drawn ladder has wires that the model's Thevenin recursion does not hold. Against the instance's own VDAC at every code (ladder alone, references without source resistance) the model without wires is 0.011 LSB off, so nearly all of the difference is in the ladder. The rails carry every leg's current: a switch's source sits up to 90 uV from its reference port (bits 5 and 7 at tt), which no single resistance per switch follows (a switch fitted with its rail scattered by 0.3 % to 1.5 % of its current). Each tap is three pieces joined by a triangle of wires of about 10 Ohm, which splits the series and leg currents.

Tried: each leg's wire (9.6 to 14.2 Ohm) and each series unit's wire (11.3 to 12.4 Ohm, taken between the taps' leg pieces) as resistances of their own in the recursion. The difference rose to 0.033 LSB (the series wires, measured this way, scatter by 80 uV over the codes), so they were taken out again.

Open: the model needs the wire network as drawn, a nodal solution of the ladder with the rails' transfer resistances and the taps' triangles from the compact netlist, kept with two units a leg so that leg_unit still fails model_inl.
