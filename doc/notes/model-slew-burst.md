# Model: the drivers' slew from their first burst

The model's step response first took each driver's slew as the steepest slope over 1 us of its full-scale step in model/drivers_step.sp, and the hold driver's limit as its peak output current. Both belong to a short burst at the start of the step: the hold driver reached 132 V/ms into 500 pF and 1.31 mA into 30 nF, but slewed at about 18 V/ms, 0.59 mA into 30 nF, from 20 % to 80 % of the step. The model then settled the full-scale step in 126.5 us against 155 to 161 us on transistors in bench/settle.sp (tt), 21 % short.

Fix: the slew is the mean slope from 20 % to 80 % of each large step, and the limit the mean output current over that span into 30 nF. The model's full-scale settle became 133.6 us, 17 % short; the 16-LSB steps are within 1 % up and 14 % down.
