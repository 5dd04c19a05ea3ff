# Whole periods in the open-loop delay table

The first sparse line table counted the k-th tile edge against the k-th launching reference edge. After the supply ramp the coarse units beyond the turn-back point hold stale latch states, and the first two or three edges take longer paths, so the count slipped by a period and one coarse step came out as -6.6 ps.

Each table run now measures its delays modulo the period over its last three cycles. The first setting ends its pulse train, waits 1 ns with the reference low (longer than the line at any corner), and sends one isolated pulse, whose tile edges give that setting's whole number of periods. Every other setting is unwrapped next to a parent setting less than half a period away (one coarse step or 32 fine codes).
