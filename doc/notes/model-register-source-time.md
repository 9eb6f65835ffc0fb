# A register source event at 60 ps was never delivered

The logic's reset and register port moved from analog sources to a d_source table. With `rst_n` released at 60 ps in the table, `rst_n` stayed low for the whole run and the logic never left reset, with no message in the log. The same table with the release at 1 ns works, so the release is now at 1 ns by default, before the first reference edge at 2 ns.
