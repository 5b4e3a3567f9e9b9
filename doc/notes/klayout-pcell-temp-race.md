# Layout scripts: a kit PCell that failed when another KLayout ran at once

In the sign-off run of newsweep, the planted fault cc_before_riso failed in its build (make pex-drv in a copy of the project): KLayout stopped with "FileNotFoundError: /tmp/bondpad_code_pre.py" inside the kit's PCell library while drawing an nmosHV, and the fault was counted as an error, not a catch. A helper had seen the same failure once, without a message, while drawing the hold driver.

Cause: the kit's PCell library preprocesses some of its modules into files of fixed names in the temporary folder (tempfile.gettempdir()) and removes each once loaded. Two KLayout processes starting at once, here the fault builds of the hold_drv and newsweep configurations, which make signoff runs side by side, remove each other's files.

Fix: each layout script gives every KLayout call its block's own device folder as TMPDIR, so that no two calls share the library's temporary files.
