# Model bench run time on the starved line

The model bench runs its line table on transistors and then three behavioural runs side by side. On the starved line, with the table and runs as they stood after the varactor line, it took 1,242 CPU seconds at tt (397 for the table and 845 for the runs). The changes below brought it to 883 CPU seconds at tt and 1,020 at ff, measured while other sign-off benches shared the machine.

| Change | Effect at tt |
|---|---|
| Table at eight cycles a setting from power-up, four fine codes, fine settings in one run | table 397 to 302 CPU s |
| Relative tolerance of the long runs 2e-3 (checked against the law in the note on their tolerance) | about 19 % of the run time |
| First visits after a freeze 1,216 cycles in place of 1,500 | 568 fewer cycles at 5.0 and 4.0 GHz in each DVFS run |

The runs still take about 580 to 690 CPU seconds a corner, so the bench stays above its budget of 10 CPU minutes. Nearly all of their time points fall at the edges of the 16 line cells, and fewer cells need a new trim of the boosted cell. The lock segments are not shortened, because a search that changes polarity can take about 1,300 cycles, and each must also leave a 64-cycle window.

CPU time measured on a loaded machine varies by up to half. A second run at tt with the final table took 1,320 CPU seconds against 883 for the first, with 2 % more simulated time in its table.
