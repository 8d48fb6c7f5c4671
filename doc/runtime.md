# Run times

CI must finish within 60 minutes on a 2-core machine. We time it as `.ci/run` on a clean clone under `taskset -c 0,1`, with an empty HOME.

## CI steps

Clean clone of commit 9a7c568, 2026-12-24, `CI=true HOME= taskset -c 0,1 bash .ci/run`:

| step | wall time (s) |
|---|---|
| packages (all present, nothing installed) | 0 |
| `make test`: views, Magic layout, layout check, 107 unit tests | 18 |
| `signoff run signoff/mixer.toml` | 950 |
| of which drc, lvs, pex, lock and rebuilt | about 11 |
| of which spec (99 ngspice runs on the extracted netlist) | 369 |
| of which faults (4 entries, 90 ngspice runs for quad_half_width) | 580 |
| whole CI | 968 |

## Benches

Each run is one ngspice process with one thread. The table gives the sum of ngspice's own elapsed time over the runs of the CI run above, where two runs shared the two cores. One run of each bench at tt was repeated alone on a quiet core, where its CPU time (user plus system) came within 0.2 s of its elapsed time.

| bench | runs | elapsed in CI, sum (s) | one tt run alone, CPU (s) |
|---|---|---|---|
| op | 3 | 131 | 35.5 |
| conv | 3 | 58 | 15.4 |
| isolation | 90 | 522 | 6.0 |
| startup | 3 | 9 | 3.7 |
| isolation under the quad_half_width fault | 90 | 573 | |

The isolation row dominates. It is 30 mismatch samples at each of the three corners over a window of 10 LO periods, and the quad fault repeats all 90. The op bench is the longest single run, because it starts from a VDD ramp and settles for 480 ns.
