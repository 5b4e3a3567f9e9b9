# Model: one step response for both ways, and the full-scale recovery

The model's slew-limited two-pole step was fitted to a 16-LSB step up in model/drivers_step.sp and used both ways, with the hold driver's current into the line taken as its mean from 20 % to 80 % of a full-scale step. Against bench/settle.sp on the transistors its settling time to 0.5 LSB was 17.1 % off at tt, 31.7 % at slow and 40.3 % at fast, over the 20 % of the row model_settle (model bench, compact ladder netlist, extracted hold blocks).

Cause: the transistors' hold driver settles a 16-LSB step down 22 % faster (slow) or 51 % slower (fast) than up, with another natural frequency and damping (at fast 75 krad/s and 0.60 down against 117 krad/s and 0.90 up). A full-scale step ends on a slow recovery from a 2 % overshoot that two poles after a slew do not follow, so with the mean current while slewing the model settled the full-scale steps 14 % to 40 % early.

Fix: model/drivers_step.sp steps the drivers 16 LSB up and back down, and the model holds a natural frequency, damping, slew and current for each way, taking the way of its target's last move, so that a step keeps its own response through its overshoot. The hold driver's current each way is the one with which the model's own full-scale step into the line (32 nF) settles within 0.5 LSB when the block run's does, sought on a logarithmic grid from a third to three times the mean current while slewing (model_params.fit_limit; the settling time of a slew-limited two-pole step does not fall evenly with the current, so the grid's least settling error wins, with a small weight for each factor away from the mean). The largest differences are now 7.6 % at tt, 3.1 % at slow and 13.8 % at fast (bench model_time, compact ladder netlist, extracted hold blocks), the full-scale step down at fast the largest (153.6 us against 135.0 us).
