# Phase-frequency detector and reference buffer

## Reference buffer

`ref_buffer` is two inverters, 2 fins and then 8 fins for each of nmos and pmos, so that it presents a light load to the 200 ohm source and drives about ten gate inputs and their wire. It is non-inverting.

| Port | Direction | Description |
|---|---|---|
| in | in | reference from the pad, 250 MHz |
| out | out | squared reference for the PFD, TDC, bbpd, logic and clock switch |
| vdd, vss | supply | |

## PFD

The PFD is a tri-state detector built from two dynamic half-cells and one reset gate. Each half-cell has an enable node that is precharged while its clock is low and discharged by reset, and a pulse node that its clock's rising edge discharges when the enable node is high. The pulse node stays low until reset restores it, so that a pulse lasts from the clock edge to the reset. The enable node stays low after a reset until the clock has gone low again, so that a clock still high at the end of a reset starts no second pulse.

The reset gate is an OAI that raises reset when both pulse nodes are low or when `gate` is low. Two inverters of one fin follow it as the reset delay. The shortest pulse at zero phase error is therefore the loop delay through the pulse node, the OAI, the two inverters and the half-cell, which keeps both outputs at full swing for small errors and removes the dead zone. `gate` low holds reset high statically, so that UP and DN stay off without any clock edge. This is the path that the reference-loss flag uses.

Each pulse node drives two paths to the steering switches. The complement passes through two inverters (3 fins, then 16 fins), and the true output passes through an always-on pass gate of 2 fins and one inverter of 16 fins. The pass gate matches the delay of the first inverter, so that each output and its complement cross within a few picoseconds. Each output drives the 160 fins of switch gates in `steering`.

| Port | Direction | Description |
|---|---|---|
| ref | in | buffered reference |
| fb | in | divider output |
| gate | in | high for normal operation, low holds UP and DN off |
| up, upb | out | high while the reference leads, and its complement |
| dn, dnb | out | high while fb leads, and its complement |
| vdd, vss | supply | |

## Devices

| Cell | Devices |
|---|---|
| ref_buffer | 4 |
| pfd | 38 |

## Results

The scratch bench drives the reference and fb from pulse sources through 200 ohm with 20 ps edges, each into its own `ref_buffer`. Both buffers carry the same load of nine 2-fin inverter pairs and 2 fF, so that both PFD inputs have the same edge rate. Each output drives 160 fins of pmos_slvt gates. The phase error is measured at the PFD inputs at half supply, and pulse widths at the outputs at half supply. All figures are from transistor runs with the schematic netlist.

| Error at the inputs | UP minus DN, tt | UP minus DN, ss | UP minus DN, ff |
|---|---|---|---|
| -100 ps | -102.0 ps | -102.2 ps | -102.1 ps |
| -20 ps | -21.7 ps | -21.8 ps | -21.9 ps |
| 0 ps | 0.0 ps | -0.1 ps | 0.0 ps |
| +20 ps | +21.7 ps | +21.6 ps | +21.8 ps |
| +100 ps | +102.2 ps | +102.4 ps | +102.2 ps |

| Figure | tt | ss | ff |
|---|---|---|---|
| UP and DN width at zero error | 44.1 ps | 66.7 ps | 30.3 ps |
| shorter pulse at +100 ps | 40.2 ps | 60.6 ps | 27.5 ps |
| skew, rising output against falling complement | -0.4 to +2.9 ps | -0.9 to +2.8 ps | -0.5 to +2.4 ps |
| skew, falling output against rising complement | -2.4 to -2.0 ps | -2.4 to -2.0 ps | -2.3 to -1.9 ps |
| reference buffer delay, rising and falling | 20.6 and 21.3 ps | 26.9 and 28.3 ps | 16.3 and 16.8 ps |
| reference buffer duty for 49.50% at its input | 49.52% | 49.53% | 49.51% |

No dead zone is seen. Between -20 and +20 ps the gain is 1.09 at every corner, and over -100 to +100 ps it is 1.02. Pulses of 1.5 ns in either direction end correctly at every corner. With `gate` low and fb running while the reference is stopped, UP and DN stay at 0 V at every corner.

The first cycle after a 1.5 ns DN pulse shows up to 4.6 ps more DN than UP at zero error (ss), and the next cycle is back within 0.1 ps.

The pulse and enable nodes are dynamic and have no defined state at a DC operating point or at power-up. Holding `gate` low until shortly before the first reference edge starts the detector with both outputs off.

The detector responds to the edge rate at its inputs. A tt run with only the reference buffer loaded as above, and fb from an unloaded buffer, reads UP minus DN about 6.5 ps below the error at half supply. In the loop this is a fixed offset, which the integral path removes.
