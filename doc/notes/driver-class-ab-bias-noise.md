# Hold driver: noise from the class-AB bias current

The current that biases the class-AB pair was fed into the first-stage output directly. With gm1 near 0.6 uS its current noise dominated, and the driver had 17 uV rms from 0.1 Hz to 10 Hz. A separate NMOS sink for the same current then brought the noise of the reference chain in (3 uV).

Fix: the current was cut to 39 nA with a long series stack, and it leaves stage 1 through a seventh unit of the NMOS mirror (7 to 6), so the noise of the reference cancels at stage 1. The driver now has 4.4 uV rms at tt.
