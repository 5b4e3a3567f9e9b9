# Hold driver: mirror in triode at the fast corner

At the fast corner the stage-1 node sits at the weak-inversion VGS of the output device, about 0.51 V hot, while the mirror's degeneration dropped 0.41 V. The mirror output device ran with 0.1 V across it, the first-stage gain collapsed, and bias noise pickup grew a hundredfold to 7.5 uV.

Fix: the mirror degeneration resistors were cut by 27 %.
