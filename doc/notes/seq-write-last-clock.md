# Sequencer: a write on the edge into the last clock waited a frame more

The shadow registers loaded from the user registers on the edge into the last clock of the frame. A write sampled by that same edge reached the user register only after the edge, so the shadow took the old value and the write took effect at the frame boundary after next, 17 clocks later instead of one. The sequencer bench writes each register at each of the 16 clock phases: with the first RTL, every write at phase 15 failed its checks (649 failed checks in the phase sweep, 4657 more in the random writes, whose reference and sequencer then went apart), and every other phase passed.

Fix: the next value of the user registers, with the write of the current edge in it, is both stored and loaded into the shadow, so a write sampled by the edge into the last clock takes effect at the next frame like the others. The load still happens only when both switches are open. Generic synthesis in Yosys (read_slang, synth) gives 1221 cells for the sequencer instead of 1161.
