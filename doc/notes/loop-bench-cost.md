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

Every deck of the bench now goes through one pool that starts a deck as soon as fewer than `spice::jobs` are running (`KUMEX_JOBS`, 2 by default). The case 32 codes off, which runs until lock and is the longest deck, starts in the background as soon as the oscillator is fitted, and the case from the lock code, then the free-running, transistor and model runs, which follow from its settled state, run beside it. The paired decks keep one time step and one reference shape as before.

## Figures

| Corner | Before, `bench_cpu_s` | After, `bench_cpu_s` | After, wall |
|---|---|---|---|
| tt_0p70v_25c | 6608 s | | |
| ss_0p665v_125c | 4959 s | | |
| ff_0p735v_m40c | 3814 s | | |
