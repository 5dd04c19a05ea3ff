# Model bench run time on the starved line

The model bench runs its line table on transistors and then three behavioural runs side by side. On the starved line, with the table and runs as they stood after the varactor line, it took 1,242 CPU seconds at tt (397 for the table and 845 for the runs). A first set of changes brought it to 883 CPU seconds at tt and 1,020 at ff, measured while other sign-off benches shared the machine.

| Change | Effect at tt |
|---|---|
| Table at eight cycles a setting from power-up, four fine codes, fine settings in one run | table 397 to 302 CPU s |
| Relative tolerance of the long runs 2e-3 (checked against the law in the note on their tolerance) | about 19 % of the run time |
| First visits after a freeze 1,216 cycles in place of 1,500 | 568 fewer cycles at 5.0 and 4.0 GHz in each DVFS run |

CPU time measured on a loaded machine varies by up to half. A second run at tt with the final table took 1,320 CPU seconds against 883 for the first, with 2 % more simulated time in its table.

## Time steps of the behavioural runs

The runs still took 538 CPU seconds at tt. Their cost follows simulated time rather than cycles, and three changes cut it.

ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is present, and says so in the log. With the detectors and the controller in the deck, the line cells therefore ran at steps of about 0.4 ps, although the same line alone took the 1 ps maximum step. The long runs now set xtrtol=3. Over the DVFS run at tt this took the time points from 1.86 to 1.29 a picosecond, against 1.19 with the default of 7. Both settings gave the same lock and relock figures at tt. The default gave the larger duty errors (0.29 points rms over the twelve settled segments, against 0.11 with 3 and 0.15 before), and although one run each cannot tell that from the spread of the dither, the bench keeps the tighter setting for about 8 % more time points.

Each boosted inner cell switched its output over 0.01 of the swing, which took several Newton iterations at every edge. The boosted cells now switch over 0.05 of the swing, and the last cell keeps its slow output. The wider switch changes the overlap of the two cell currents, so the boosted trim is now -0.0041 in place of -0.0059. With xtrtol=3, open-loop tile edges at tt then sit within -0.26 and +0.36 ps of the law at 3.2 GHz and 55 % (511 ps), at 5.0 GHz and 45 % (697 ps) and at 5.0 GHz and 55 % (323 ps), with a cycle-to-cycle spread of 0.55 ps or less. The loop bench keeps its unboosted cell with the narrow switch.

The segments that lock from reset and the first visits were up to twice the longest lock. The slowest lock seen on the present line is 741 cycles (from reset at 3.2 GHz at ff) and the slowest first visit 709 cycles (3.2 GHz at ss). Segments from reset are now 1,100 cycles and first visits 1,024, which leave room for a lock about 30 % slower than those and its 64-cycle window. A lock that takes longer stops the bench with too few settled cycles, so it cannot pass unseen. The relock segments stay at 336 cycles, so that a reload that does not settle is still counted past the relock limit.

| Change | Effect on the 150 ns piece at tt |
|---|---|
| xtrtol=3 | 11.8 to 10.7 CPU s |
| xtrtol=7 | 11.8 to 9.5 CPU s |
| Boosted inner cells switching over 0.05 of the swing, with xtrtol=7 | 9.5 to 8.8 CPU s |

The shorter segments take 18 % off the simulated time of the three runs.

## CPU time and figures

Transistor loop benches and other jobs shared the machine during every run below, and its load moved the CPU time of the same table by up to 40 % between runs. The runs are therefore compared against the table of the same run, which these changes leave alone.

| Run | Table CPU s | Runs CPU s | Bench CPU s |
|---|---|---|---|
| tt, before, on the line as it stood before the last fine-line change | 249 | 538 | 787 |
| tt, before, present line | 283 | 570 | 853 |
| ff, before, present line | 335 | 666 | 1,001 |
| tt, after | 308 | 275 | 584 |
| ss, after | 354 | 268 | 622 |
| ff, after | 331 | 280 | 612 |

The runs took 2.0 to 2.2 times the table's CPU time before and 0.76 to 0.89 times after. On a quiet machine, where the table takes about 250 CPU seconds, the bench therefore takes about 470 in place of about 800.

On the present line the figures stayed within the spread that any change to the line model gives them. Lock from reset at tt took 605 and 669 cycles against 621 and 669, relock 189 against 181 (one controller cycle, and 189 on the line before), fallback 613 against 613, with no runt. At ff the figures were 725, 629, 101 and 629 cycles against 741, 621, 101 and 637. The worst duty error was -0.23 points at tt against 0.32 and 0.42 at ff against -0.38, and -0.37 at ss against 0.40 in the last CI run. Within one run, segments that lock the same frequency in the same polarity differ by up to half a point, so these moves are within its spread.

## What was tried and left out

A maximum step of 2 ps with the wider switch cut the CPU time by another quarter, but spread the open-loop edges by up to 3.3 ps from cycle to cycle, against 0.8 ps at 1 ps. Twelve and thirteen boosted cells in place of sixteen saved a further 20 to 25 % of the run time, but ran about 2 ps fast at 697 ps, and a trim for them would have to hold at every cell count that the corners call for. A relative tolerance of 5e-3 saved about 5 % on top of xtrtol=7 and doubled the spread of the falling edges. The table was left as it was at the time, because it has no redundant setting and its hold and power-up lengths are set by the settling at ss. It was cut later by sharing its runs and leaving the decision shift registers out of its decks (design note on line tables in fewer and lighter runs).
