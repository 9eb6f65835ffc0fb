# TDC bench spent most of its time in tolerances and a replica it did not read

The TDC bench took 94 CPU minutes at ss and 97 at ff in a whole run of the configuration, most of it in nine calibrations of 700 to 1200 CPU seconds each. A calibration at ss runs about 1 us of simulated time (the trim walks from 64 to the 20s and 30s, one step for every four reference edges, and then swings about its code for 16 reversals), and the walk and the reversals are the logic's, so the cost was taken out of each nanosecond.

## Calibration deck

The runs below are the calibration deck on transistors without mismatch, on a machine shared with other work, so that CPU seconds move with its load. Time points and iterations do not.

| Run | reltol | Fresh replica | Code | Done after start | Replica delay | Accepted points | Iterations | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-4 | yes | 74 | 418.02 ns | 4.006528 ns | 58,064 | 219,203 | 226 s |
| tt | 1e-3 | yes | 74 | 418.02 ns | 4.006207 ns | 31,554 | 118,880 | 130 s |
| ss, whole run | 1e-4 | yes | 36 | 962 ns | 4.031430 ns | 116,939 | | 702 s |
| ss | 1e-3 | no | 36 | 962 ns | 4.046535 ns | 65,412 | 240,416 | 234 s |
| ss | 2e-3 | no | 36 | 962 ns | 4.046503 ns | | | 167 s |

Loosening reltol from 1e-4 to 2e-3 moved no decision and moved the replica's delay by under 0.4 ps, against 33 ps for one trim step. At reltol 2e-3 a 100 ps limit stopped with a time step too small, so the first limit stays at 50 ps. Most time points sit on the reference edges, where the detector, the replica and the unloaded unit switch, at steps near 1 ps.

At ff, with the output inverter of the flash fix, the nominal run and seeds 1 and 2 stopped at 50 ps within the first 30 ns (2.3 to 30 ns, 2 to 8 CPU seconds each). At 5 ps they then ran about 2.4 ns of the calibration a CPU second. On the nominal devices reltol 1e-3 at 50 ps stopped at 628 ns after 311 CPU seconds, while reltol 2e-3 at 20 ps ran to code 102 (done 1122 ns after start) in 243 CPU seconds. The limits are now 50, 20, 5 and 2 ps in turn.

The second replica that times the clear is needed only by the nominal run of the TDC bench: under mismatch it differs from the running replica by its own offsets, and no other bench reads its figure. It is now built only when `trim::calibrate` is asked to time the clear. Its start pulls `bias_tdc`, so the replica ran 15 ps faster beside it on the edge after done (4.031 against 4.047 ns at ss), and the seeds' `c32_error_pct` is now taken without it, as the chip runs. The deck also kept every node voltage of every point (617 MB at ss); it now saves the 17 vectors that it stops on, measures or writes (117 MB).

## Flash and extension decks

These decks subtract taps 15 ps apart and keep reltol 1e-4. At a 50 ps limit several of them stopped with a time step too small at the node `ref` and ran again at 5 ps, and their steps are set by the edges either way: at ss, trim 36, a 5 ps limit took 50 s and gave a flash error of 0.423 steps, against 62 s and 0.427 at 50 ps. They now start at 5 ps, and stop 0.3 ns after the reference edge that reads the last case rather than 0.3 of a period after it.

## Whole bench

The bench prints the CPU seconds of its calibrations, flash runs and extension run, and their sum, as `calibration_cpu_s`, `flash_cpu_s`, `extension_cpu_s` and `tdc_cpu_s`. It runs its nine jobs side by side up to `spice::jobs`. The figures below are the analysis times that ngspice prints for every run of the bench (`signoff sim signoff/kumex.toml tdc`, transistors). Before the change they are read from the logs of the whole run, in which more tools shared the machine; after it each corner ran alone beside other work, three jobs at a time at ss and ff and two at tt.

| Corner | Calibrations before | Flash and extension before | Calibrations after | Flash and extension after | In all after |
|---|---|---|---|---|---|
| ss | 8057 s | 899 s | 1517 s | 721 s | 2238 s |
| ff | 7657 s | 1326 s | 2193 s | 856 s | 3049 s |
| tt | stopped at seed 3 | | 1009 s | 659 s | 1668 s |

The output inverter of the flash fix changed the trims and the calibrations' lengths as well, so these are whole-bench figures rather than a comparison of one deck. At ff every calibration stopped at 50 ps and ran at 20 ps or 5 ps, and the bench stays above 35 CPU minutes there and at ss. The flash runs, at reltol 1e-4, are now about a quarter of the cost.

The ring, DAC and loop benches find their trim with the same calibration. In the ring bench at tt (`signoff sim signoff/kumex.toml ring --corner tt_0p70v_25c`, one job at a time) the calibration took 125 CPU seconds at a 20 ps limit against 324 at 50 ps in the whole run, and converged to code 75 against 74, with the output inverter of the flash fix in the replica. The whole ring bench took 18 minutes of wall time, and every one of its rows was met.
