# out_of_range not raised at 2.5 GHz at the path's own insertion

The specification asks that a 2.5 GHz reference with the fast-corner line model raise the out-of-range flag. The logic bench's case out_of_range_2g5 chose the input duty and the insertion farthest from every edge crossing (55 % input in run C26), where no lock point lies in the inner span of either polarity, and raised the flag there. At the path's own insertion it did not.

The cases out_of_range_2g5_own_45, _50 and _55 put the ff fit on the path as built: the insertion, 1.60 ps on the fit, that puts the rise edge of the ff transistor loop's lock codes at 5.0 GHz (pol 0, coarse 2, rise 52) on the reference edge, and that insertion moved by -10, -5, +5 and +10 ps. On the earlier controller (commit bbbf82f) the loop locked at 45 % input at every one of the five insertions (pol 1, coarse 2, rise 75, fall 1 at the own insertion) and at 50 % input at four of them (pol 1, coarse 1, rise 62, fall 70); only at +10 ps and at 55 % input was the flag raised (RTL, logic bench).

Cause: out_of_range was raised only when no lock point lay in the inner span. At 2.5 GHz and 50 % input the inverted lock point sits half a period, 200 ps, along the path, the delay at which the ff line locks at 5.0 GHz, so the line always reaches it, and at 45 % input it sits 20 ps further. A rule on the lock points alone cannot tell 2.5 GHz there from 5.0 GHz.

What the line can measure is a phase of the reference. While the search probes coarse codes at fixed fine codes, the rise detector's vote turns where a tile edge crosses the reference rising edge and the fall detector's where one crosses the falling edge, so a run of probes over which neither vote turns spans about the shorter phase of the reference, less the path's pulse-width distortion: at most 156 ps in range (3.2 GHz, 50 % input), and 172 to 200 ps at 2.5 GHz over 45 to 55 % input with up to 8 ps of distortion (computed from the ff fit over every insertion, both polarities and distortions of 0 and 8 ps).

Attempts, each a logic-bench run (RTL):

1. A period check on the rise votes alone, out_of_range at 15 equal votes (14 coarse steps, 180 ps at ff). The 50 % case was raised; the 45 % case still locked, because the rise votes see 178.7 ps there, and the DR4 case late_window_over_all_probes (a 172 ps inner span, 8 ps of distortion) now raised out_of_range at 3.2 GHz, because a rise-vote phase reaches 179.9 ps there. A run of rise votes is the longer phase plus distortion, which does not separate the two frequencies.
2. Both votes, out_of_range at 14 probes over which neither turns (13 coarse steps, at least 167 ps on the fastest line), in the double-edge mode only. The fallback mode has no fall votes, and its rise votes alone stay equal for up to 172 ps at 3.2 GHz, so its search starts with the scan as before. All 47 cases pass, the three new cases at all five insertions each.

The search now opens with that check: one probe a coarse code from 0 to 17 at mid-span fine codes, three controller cycles each, 432 reference cycles, before the scan. It sees a long phase only where the line holds it whole. Over insertions 5 ps apart across the period (a copy of the logic bench with that sweep in place of its cases), the flag is now raised at 24, 32 and 26 of 80 insertions at 45, 50 and 55 % input, against 5, 2 and 6 on the earlier controller: from about 10 ps (45 and 55 %) or 27 ps (50 %) below the own insertion to 48 ps above it. The ff corner is the fastest point of the supply and temperature ranges, so the path there only grows, toward the larger margin. At the other insertions the line holds a lock point, and the loop locks at 2.5 GHz.
