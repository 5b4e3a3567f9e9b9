# Whole-circuit DC bench: an operating point per code took 11 minutes

Stepping the code with `alter` and a fresh `op` for each of the 512 codes kept one parse per sample, but every `op` of the whole circuit started from nothing, needed dynamic gmin stepping and took about 1.3 s, so one sample took about 11 CPU-minutes against a budget of one.

Fix: the code is one swept source, half an LSB above each integer, and nine behavioural sources in the bench turn it into the bit levels that feed the kit buffers. A `dc` sweep starts each point from the last one's solution, so all 513 points (code 0 again at the end) take about 27 s at tt.
