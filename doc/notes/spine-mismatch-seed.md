# Spine bench: mismatch draws did not follow the seed

The first mismatch runs of the spine bench set `rndseed` in each run's `.spiceinit` and drew each device's `delvtrand` with `agauss` in the netlist. The draws did not follow the seed. Seed 7 at ss_0p665v_125c gave a duty cycle of 44.97% at the tile pin in one run of the bench, and 51.41%, 50.69% and 49.18% when the same deck was run again.

In ngspice the `agauss` draws made while the netlist is read follow `.options seed`, not the `rndseed` variable. Each mismatch deck then set `.options seed` to its own number, and two runs of a small deck with three mirrored devices gave the same currents to every digit.

Run through signoff at tt_0p70v_25c, all eight seeds then gave the same duty cycle of 50.72%. The corner's header carries a seed option of its own, and it overrode the seed of each deck. The mismatch decks now include a copy of the header with that option removed.
