# Model: a case statement on a string picked the first label

The model's parameter reader first placed each value with `case (name)` over string labels. Icarus 13 compiles it without a word, but at run time it prints "%cmp/u operand width mismatch" and takes the first label for any string, so every fixed name set vrefh and the model gave 0.458 V at code 1. tests/test_model.py caught it against the nodal solution of the ladder.

Fix: each name is matched with `==` in its own `if`.
