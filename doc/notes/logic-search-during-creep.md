# The band search started while the tail crept

The sequencer started the first band search on the edge at which the calibration's bypass time ended and the vtail bypass opened. From then on the filter capacitor's gate leakage builds its drop across the filter resistor with the filter's time constant, and the tail current creeps up by 0.4 to 1.5% over the corners and crossings (see the note on the vtail filter's corner). The eight band searches and short locks of the cold start take about 15 us, so the codes stored early in the cold start, at N = 8, missed more of the creep than those stored at N = 15. A later change of N carries the drift of the present N to the new one, which holds only for a drift that every N shares.

The sequencer now waits in `FILTER` for 2250 cycles (9 us) after the calibration, with the bypass open, the PFD gated and the DAC at mid code, and then starts the search at N = 8. That is about three time constants of the filter at ff, -40 C and rscale 1.15, the slowest corner or crossing (2.93 us, 2195 cycles for three). A backstop waits the same way, since it calibrates first. A warm start does not wait, because it searches no band and its loop follows the creep.

The model's filter is an RC without the leakage, so in the model the wait only moves the cold start later. The logic bench places its cases from the longer cold start. A wait of 2200 cycles moved the phase of the fb count against the reference at the search of N = 8, and at the model's nominal set the choice window then read band 19 and band 20 one count either side of the target. The tie kept band 19 at code 312, where the cold start before the wait and a wait of 2250 cycles take band 20 at code 615. The bench's `restore` case missed on that table, and `neighbour_high` missed because its change from 13 to 8 needs the high code of N = 8 to reach the neighbouring band. The search's choice at N = 8 thus rests on one count at the nominal set. With 2250 cycles two codes of the nominal table moved by one LSB, and the bench's copy was taken again.

The model bench needs a longer cold start and a longer filter fit with this wait and capacitor. Its cold start reads the table at 23 us and stops the reference at 24 us, where the cold start now locks at about 26.6 us at tt, and its filter fit steps the trim in a run of 6 us, which the fit's own check rejects with a time constant above about 2.1 us. `KUMEX_JOBS=1 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` ran on commit e79a0fb and, with the wait and the new capacitor, on a copy in which the table is read at 32 us, the reference stops at 33 us and the filter's run lasts 15 us. The model is behavioural, with its parameters fitted to transistor runs at tt.

| Figure | Before | With the wait and the capacitor |
|---|---|---|
| `filter_us`, `bypass_ns` | 1.376 us, 24.28 ns | 2.414 us, 40.88 ns |
| `coldstart_us` | 17.44 us | 26.6 us |
| `restore_us` | 2.446 us | 2.454 us |
| `relock_us`, six figures | 0.296 to 0.324 us | 0.296 to 0.324 us |
| `refloss_flag_periods` | 0.66 to 1.25 | 0.70 to 1.31 |
| `refloss_drift_pct` | 0.133 to 0.187% | 0.117 to 0.175% |
| `jitter_ps` | 2.194 ps | 2.119 ps |
| `coldstart_cpu_s`, `refloss_cpu_s`, `relock_cpu_s` | 72.1, 59.2 and 219.0 s | 92.5, 105.1 and 205.6 s |
| `bench_cpu_s` | 662 s | 727 s |
