# Main driver stability bench: no operating point with a hold switch open

main_pm failed to find an operating point when a hold switch was open, because the hold node floated.

Fix: the bench sets `.option rshunt=1e12`, 1 TOhm from every node to ground, which gives the open hold node a DC path. 1 TOhm is far above every impedance in the loop, but the bench was not run without it to compare.
