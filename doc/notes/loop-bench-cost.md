# Loop bench cost

The loop bench took 69 CPU minutes at tt, 47 at ss and 62 at ff in the last whole run (process tree sampled every 2 seconds), and the bench's own account (`bench_cpu_s`) gave 6608 s at tt, 4959 s at ss and 3814 s at ff. Two thirds of it was the settling runs. Each took a step at the largest step of its shape all through the cycle, 1,333 steps a cycle at 3 ps, although the PFD, TDC, steering and DAC switch only around the reference edges and the oscillator is behavioural. At tt both cases first ran at 5 ps and were repeated at 3 ps after one stopped at 293 ns, which cost about 1,730 s. The decks ran two at a time in fixed pairs, so every step of the bench waited for the slower deck of the pair before it.

## Time step of the settling runs

A larger largest step for the whole deck does not run. With the ff deck of the case 32 codes off, each of these stopped with a time step too small in the first 1.2 ns, on the first fb edge or the reference edge.

| Largest step | Other change | Stop |
|---|---|---|
| 10 ps | none | 1.118 ns |
| 20 ps | none | 1.112 ns |
| 100 ps | none | 1.112 ns |
| 20 ps | raised-cosine reference edges | 1.011 ns |
| 100 ps | raised-cosine reference edges | 0.983 ns |
| 20 ps | gear in place of trap | 0.600 ns |
| 20 ps | reltol 3e-4 | 3.10 ns |
| 20 ps | adc_bridge thresholds at 0.4 and 0.6 of the supply | 1.112 ns |

With reltol 1e-4 and chgtol 1e-17, as the calibration uses, a 20 ps and a 50 ps limit ran past the start but advanced at about 3.7 ns a CPU minute, no faster than the 3 ps limit. With chgtol 1e-17 alone a 20 ps limit ran at 6 s of CPU a nanosecond, slower than 3 ps.

The settling decks now carry `step_limit` (`spice/step_limit.va`), a Verilog-A instance with no electrical effect that bounds the step to the shape's step from 150 ps before each reference edge, rising or falling, to 300 ps after it, and to 50 ps in between, landing on the start of each window. Inside a window the deck steps as before. The oscillator bounds its own step at its edges.

| Deck, 75 cycles | Steps | CPU | Largest difference of the phase error at any edge from the 3 ps run | Last 16 cycles |
|---|---|---|---|---|
| ff, case 32 codes off, 3 ps throughout | 108,286 | 1255 s | | 30.22 ps |
| ff, 3 ps from 150 ps before to 400 ps after each edge, 25 ps between | 45,446 | 618 s | 0.67 ps | |
| ff, 3 ps from 150 ps before to 300 ps after each edge, 50 ps between | 36,975 | 417 s | 0.73 ps | 30.61 ps |
| tt, case 32 codes off, 3 ps throughout | 108,065 | 1935 s | | 18.02 ps |
| tt, 3 ps from 150 ps before to 300 ps after each edge, 50 ps between | 36,727 | 405 s | 0.53 ps | 18.50 ps |

These decks were rerun outside the bench on the same header and cell netlists, two at a time beside the other benches of the machine, so their CPU times carry that load as the bench's do. The settling shapes now start at 3 ps, at which every corner has run, and each case repeats alone at the next shape when it stops, since the two cases are not subtracted from each other.

## Decks side by side

The bench first ran its decks through a pool of its own, two at a time by default, with the case 32 codes off started in the background. Its decks now run as tasks of the runner's pool, which holds `spice::jobs [spice::cores]` runs at once and shares the machine's cores with the other benches of a whole run. Each deck starts as soon as its inputs exist: the first coarse sweep beside the calibration, and after the lock code run three chains side by side, the case 32 codes off, the paired group and the case from the lock code. In the paired group the model runs go beside the two transistor runs, since they need only the free-running run. The paired decks keep one time step and one reference shape through `spice::ladder`.

The lock code run is the first run of the lock code search, and the search ends with it when its mean fb period lies within 1.5 ps of the reference period. It then serves as the free-running run that the ten cycles follow, and the free-running run at the code of the match is not made. At tt and N = 15 the lock code run at code 500 gave 3999.96 ps, so the search ended there.

## Runner pool

Both runs are `KUMEX_JOBS=2 signoff sim signoff/kumex.toml loop --corner tt_0p70v_25c` on the same cell netlists, the first with the bench's own pool and the second with the runner's pool (run by `make lock`), one after the other beside other benches of the machine (load 7 on 8 cores). The CPU seconds are the runner's lines for each finished run. The same deck cost 56.5 s in the first run and 85.4 s in the second (the lock code run), so the load moves each step's CPU by up to half as much again.

| Step | Own pool, CPU s | Runner's pool, CPU s |
|---|---|---|
| calibration | 136.1 | 123.0 |
| oscillator fit, sweeps and operating points | 25.6 | 41.5 |
| lock code run | 56.5 | 85.4 |
| settling probe and both cases | 712.1 | 725.8 |
| free-running run at the code of the match | 67.7 | not made |
| both transistor runs | 618.5 | 510.7 |
| model runs | 1.5 | 1.3 |
| bench, sum of the runs | 1618 | 1488 |
| bench process tree, user and system (`/usr/bin/time`) | 1624 | 1498 |
| bench_cpu_s as printed | 1673 (ngspice's analysis time) | 1488 (`spice::spent`) |
| wall time after the lock code run (`after_fit_wall_s`) | 802 | 737 |
| wall time of the bench (`bench_wall_s`) | 1016 | 962 |

Every deck that both runs made is the same deck, folder paths aside. The settling and fit figures are the same to the last printed digit. The ten cycles started at code 500, the lock code run, in place of code 499.922, where the first run made the free-running run at +0.59 ps a cycle, and the figures of the ten cycles moved with the start code.

| Figure | Own pool, ten cycles from code 499.922 | Runner's pool, ten cycles from code 500 |
|---|---|---|
| correction_ratio | 1.039 | 1.030 |
| ref_spur_dbc | -51.34 | -55.2 |
| step_error_pct | 7.713 | 4.745 |
| step_free_error_ps | 6.709 | 6.589 |
| transistor_lock_code, free_running_drift_ps | 499.9, +0.5883 | 500, -0.04094 |
| settled_frequency_error_pct | 0.01462 | 0 |
| power_mw, correction_sign, cycle_slips | 2.408, 1, 0 | 2.408, 1, 0 |

The pair decks that the runner's pool writes from the first run's free-running run at code 499.922 are the same decks as the first run's, so the move to the runner alone moves no figure. At ff the lock code run at code 416 gave +3.58 ps a cycle, the search went on to code 421.328 as before, and every figure of `KUMEX_JOBS=2 signoff sim signoff/kumex.toml loop --corner ff_0p735v_m40c` is the same to the last printed digit in both runs.

| ff_0p735v_m40c | Own pool | Runner's pool |
|---|---|---|
| bench, sum of the runs, CPU s | 1753 | 1814 |
| bench process tree, user and system, CPU s | 1761 | 1825 |
| wall time after the lock code run, s | 784 | 751 |
| wall time of the bench, s | 1126 | 1146 |

With two runs at once the wall time after the lock code run is about half the CPU seconds of the runs that follow it, so at tt the gain is the free-running run that is no longer made, and at ff there is none. Without `KUMEX_JOBS` the pool holds the machine's cores. The longest chain after the lock code run is then the probe and the case 32 codes off, 457 CPU seconds at tt and 428 at ff in these runs, against 737 and 751 s of wall time with two runs at once. No run was made with the larger pool.

## Figures

The runs after the change are `signoff sim signoff/kumex.toml loop` at each corner with this bench. The ss and ff runs went side by side with `KUMEX_JOBS=1` each, so each ran its decks one at a time and its wall time equals its CPU time; the tt run had `KUMEX_JOBS=2`. The runs before are those of the last whole run and the ff bench alone after the runner mend. The same transistor decks cost up to twice as much in the whole run, where eight benches shared the machine, as here (the ss transistor runs took 1245 s there and 564 s here, and the unchanged calibration 377 s and 164 s at tt), so the columns compare the bench's steps rather than only its total.

| CPU seconds | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| calibration | 377 | 164 | 885 | 351 | 582 | 390 |
| oscillator fit and lock code run | 286 | 109 | 278 | 117 | 250 | 161 |
| settling case from the lock code, 50 cycles | 1640 | 230 | 1027 | 235 | 893 | 255 |
| settling case 32 codes off | 1935 (75 cycles) | 510 (107 cycles, to lock) | 1508 (75 cycles) | 478 (101 cycles, to lock) | 1255 (75 cycles) | 571 (115 cycles, to lock) |
| every settling run, probes and repeats included | 5341 | 748 | 2550 | 720 | 2195 | 836 |
| free-running, transistor and model runs | 605 | 582 | 1247 | 564 | 788 | 817 |
| bench (`bench_cpu_s`) | 6608 | 1603 | 4959 | 1752 | 3814 | 2204 |
| bench wall (`bench_wall_s`) | 4423 | 1028 | 3381 | 1746 | 2560 | 2199 |

At tt, with two decks at a time, the 1331 CPU seconds after the fit took 765 s of wall time. At ff the bench stays 1.7 CPU minutes over 35. Its transistor runs take a 3 ps step, because at 5 ps the whole-transistor deck stops 28 ps into the run as the ring starts, and they cost 817 s of the 2204.
