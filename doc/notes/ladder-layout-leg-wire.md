# Ladder layout: long mid straps doubled the ladder's INL

The first drawing put the tap tracks next to the resistor row and the mid straps beyond them, each mid strap on metal3 alone and 2 um wide for the MSB, widened with its length. Every leg then carried about 4.5 Ohm of mid strap and four drops to the tracks, while a series unit carried two drops, so each leg was about 4 Ohm above twice a series unit. The extracted ladder_dc gave 0.054 LSB of INL at tt against 0.027 LSB on the schematic. The terminating leg's drop also met its switch's drain strap over only 1.1 um.

Fix: the mid straps are now the tracks nearest the row, so the legs' drops are short and the series units' long, and every track is doubled on metal4. The small switch slots were moved so that each drop meets its drain strap over at least 2 um. The legs now carry 6.1 Ohm (MSB) to 8.2 Ohm (terminator) against 5.6 Ohm to 6.9 Ohm for two series units (wire budget of layout/nw_ladder.py, typical kit values), and the extracted ladder_dc gives 0.038 LSB at tt.
