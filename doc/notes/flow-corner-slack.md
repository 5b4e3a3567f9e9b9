# Flow: the stock final report gives no hold slack and no corner

With CORNERS = slow fast, the final report of the stock flow (6_finish.rpt) prints one line, `worst slack max`, taken over both corners, and no worst hold slack. Its metrics file holds both worst slacks but names no corner either, so a report in which one corner had not been timed would read the same. `report_worst_slack -corner slow` stops with STA-0562: the command takes no corner.

Fix: flow/corner_slack.tcl runs after the final report (POST_FINAL_REPORT_TCL) and writes 6_corner_slack.rpt, one line for each corner and check from `sta::worst_slack -corner NAME -max` and `-min`, with the corner's worst paths beside it in 6_corner_paths.rpt. scripts/flow_report.py takes the worst of each check over the corners and fails when a corner or a check is missing.
