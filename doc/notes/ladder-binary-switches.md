# Ladder: binary switch scaling down to the LSB

With the switch resistance doubled at every bit down to bit 0, the LSB leg's switch was 25.6 kOhm of stacked units. In a voltage-mode R-2R every leg carries 8 uA to 16 uA, so that switch dropped about 0.25 V, its resistance moved with the code, and the ladder alone showed 0.12 LSB of INL at tt with the LSB step 12 % short.

Fix: the scaling stops at bit 4. Bits 3 to 0 and the terminating leg use the bit-4 switch, and the four series units between tap 0 and tap 4 are lengthened by half that switch resistance (270 um to 280.8 um), which restores the condition that each tap sees its own leg's resistance towards the LSB. INL of the ladder alone is now 0.027 LSB at tt and 0.096 LSB at fast (ladder_dc, schematic).
