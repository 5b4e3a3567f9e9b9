# Sequencer: a reset synchroniser alone never resets from time 0

With the first cut of the reset synchroniser (design review R30, R35), every register of the sequencer was cleared by the falling-edge flop's output alone. As the note on the 10 us supply ramp says, rst_n starts low at time 0, which is no edge, so the flop is cleared only by a falling clock edge that finds rst_n low. The whole-circuit and step benches release rst_n at 20 us, before the first falling edge at 30.5 us: the flop went from unknown to 1 at that edge, no register was ever cleared, and the outputs stayed unknown for the whole run. An Icarus run of bench/system_seq.sv with that flop-only reset, clocked and released as in bench/nw_run.spice, gave no known code or strobe in 3 ms; the bridges would have turned them into zeros.

Fix: the registers are cleared by rst_run_n = rst_n AND the flop's output. The first rising edge, at half a period, finds rst_n low and clears every register as before; the release still comes from the flop alone, since the flop is clear whenever rst_n is low. In the same Icarus run the codes and strobes of system_seq, step_seq and startup_seq are those of the sequencer before the synchroniser (releases at 20 us and 180 us); a release just after a falling edge, as in startup's 10 us ramp (2 periods), starts one clock later.
