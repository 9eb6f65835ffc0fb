# The top level held no calibration detector

The levels `loop` and `kumex` could not be joined to `kumex_logic`. No level placed `bbpd` with the 32 C replica and the unloaded unit, and `bias_tdc` was internal to `loop`, so the logic's `early` had no source. `ack_ref` ended on an internal net of `loop`, and the ring buffer output `clock` was internal as well, so the logic's `ack_ref` and `ring_clock` had none either. Every bench that calibrates built the detector in its own deck, the switch and spine benches read `ack_ref` from the bare clock switch, and the logic and model benches join the logic to behavioural blocks, so no bench noticed. A chip built from these netlists would walk the trim to an end and raise `cal_fail`, would stop in `SWITCH_REF` on every change of N, and would flag no lost reference while the tile ran on the reference.

The loop bench's calibration case on the level `loop` itself, from its port `early` into its trim ports, and the test `top-logic-inputs` both failed on those netlists. ngspice refused the case's deck with too many nodes for the subcircuit `loop`, and the test named `ring_clock`, `early` and `ack_ref`.

`loop` now places `bbpd`, the replica and the unloaded unit on `bias_tdc`, fed from the reference buffer's output, and brings out `ack_ref`, `early` and `ring_clock`, which `kumex` passes on. The level grew from 773 to 838 FinFETs, and the ten-cycle decks carry the detector too.

The first run of the case started the logic's trim pins from the d_cosim outputs, which are 0 at the operating point, so the bias settled from code 0 for about 20 ns and the first decision stepped the wrong way. The trim pins now hold the start code until reset releases the logic.

`signoff sim signoff/kumex.toml loop` on commit 4877b13, the three corners side by side, met every lock row as before and `loop_calibration` with 1.68% at worst (ff). At ff the case stopped on a time step too small 30 ps into the run at 5 ps and ran at 3 ps, as the lock code run there does. Read from that run's table at tt, the replica's delay at one code moves from one measurement to the next by up to 1.9% of Tref (code 75 gave -0.43 to +1.47%), where the tdc bench's calibration deck, with no TDC on `bias_tdc`, gives a steady delay. In `loop` the TDC's units pull `bias_tdc` down by about 10 mV at every reference edge, and the mean over a period moves by about 1 mV as the free-running fb edge slides against the reference. The case cost 733, 719 and 911 CPU s at tt, ss and ff in that run, and the detector added about a tenth to a ten-cycle deck (236 against 261 CPU s for the DN run at tt, rerun alone on a quiet machine). The whole run of `.ci/run` on commit df1228f gave the same codes and replica errors at the three corners and ended SIGNOFF OPEN.
