# Bias: start-up chain current once running

The diode chain that biases the kick transistor first used two PMOS diodes of L = 20 um and drew 100 nA to 330 nA once the core was running, a large share of a 5 uA block. A chain of three single diodes spread from 0.2 nA to 29 nA over the corners and left too little margin at the slow corner.

Fix: each of the two diodes is four L = 20 um devices in series. The chain now draws 26 nA to 86 nA over the corners and crossings, and the kick transistor itself carries femtoamperes to a few picoamperes. This is tens of nanoamperes, not zero.
