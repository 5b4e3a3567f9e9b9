# Hold driver: over the current budget

The first sizing of the class-AB output drew 49 uA at tt, against 40 uA in the budget.

Fix: the translinear ratios were cut to set 35 uA in the output stage, 38.5 uA for the driver in all, which still gives a second-stage gm of 1.44 mS at the slow corner and meets the margin and settling rows.
