# Ring drift with temperature at a held trim

Calibration sets the trim of `tdc_dac` once at start-up, and the ring tail mirrors the trimmed bias. The unit current comes from a beta multiplier with an ideal resistor, so at a held trim it follows the mobility and rises with temperature. When the die warms after calibration the ring speeds up at the held band and code, and the integral DAC must take the whole change back. Nothing repeats the trim in lock, so once the change exceeds the DAC's reach from its code, lock is lost with the tile on the PLL.

The `drift` bench shows the case. At the corner's process, supply and passives it finds the trim at 25 C with the transistor calibration circuit, then measures the ring with its integral DAC, idle steering, ring buffer and the divider at N = 15 as load. The band is the one that puts 3.75 GHz nearest the DAC's mid code. With the same trim and band, only the temperature of the deck is then changed to 125 C and to -40 C, and the ring is measured again at DAC codes 0, 512 and 1023. The drift is the change of frequency at mid code. The DAC's half range is the smaller of the changes from mid code to either end at 25 C. The code for 3.75 GHz at each temperature is interpolated between the three codes and extended along the end segment where it falls outside 0 to 1023.

| Process and supply | Trim | Band | Code at 25 C | DAC half range | Drift at 125 C | Code at 125 C | Drift at -40 C | Code at -40 C |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V | 67 | 5 | 405 | 8.4 % | +31.6 % | -1408 | -20.7 % | 1700 |
| ss, 0.665 V | 11 | 3 | 363 | 5.2 % | +22.0 % | -1816 | -15.6 % | 1730 |
| ff, 0.735 V | 102 | 6 | 434 | 10.5 % | +39.3 % | -1180 | -23.0 % | 1675 |

All figures are transistor runs of the bench, outside signoff, with the corner's header and netlist. Every deck runs at a 3 ps step limit and once more at 2 ps if it stops on a time step too small, and none needed the second run. At the tt trim of 67, the current of a 4-fin pmos_rvt at vtail (drain at 0.4 V) is 9.5 uA at -40 C, 12.4 uA at 25 C and 17.3 uA at 125 C, from the operating point of `bias` and `tdc_dac` alone. That change of the unit current is larger than the drift of the ring, so the bias alone accounts for it.

The case holds at every corner. The drift at either end of the temperature range is several times the DAC's half range, and the code for 3.75 GHz leaves 0 to 1023 at both ends. Interpolated linearly between the measured temperatures at tt, the code moves by about 18 codes per degree when warming and 20 codes per degree when cooling, so it leaves the range after a rise of about 22 C or a fall of about 31 C from the calibration temperature. The fix is logic that repeats the calibration in lock when the code leaves the middle half of the DAC, with the tile moved to the reference while it runs. Starting from mid code, the code leaves the middle half after about 14 C of warming or 13 C of cooling at tt, so the calibration will repeat at about that spacing while the die temperature moves.
