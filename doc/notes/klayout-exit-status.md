# KLayout: a script's SystemExit with a message exits with status 0

layout/pcell.py first ended with `raise SystemExit("message")` when the kit had no such PCell or the PCell drew nothing. Run as `klayout -zz -r`, that printed nothing and returned status 0, so the layout script would have read a stale or missing device file as if it were fresh.

Fix: pcell.py prints the message to stderr and calls `sys.exit(1)`, which KLayout passes on, and nw_ladder.py deletes each device file before it asks KLayout to draw it.
