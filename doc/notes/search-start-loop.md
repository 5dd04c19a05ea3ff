# Combinational loop between the search and its restart

The first version of lubin_search gated each vote with its own start input, so that a new search would take priority over a vote in the same cycle. The controller restarts the search on the next transition when a count ends beyond a line end, and that condition (pinned) is itself the result of a vote. Pinned therefore fed start, and start gated the vote that made pinned, which is a combinational loop with no stable value.

The results of a vote (pinned, done, fail, flip and the probe codes) are now computed without reference to start. Start takes priority only at the search registers and at the code outputs, where it forces coarse code 1 and fine code 64, so the loop is broken without changing the order of events.
