# Ring drift with temperature at a held trim

Calibration sets the trim of `tdc_dac` once at start-up, and the ring tail mirrors the trimmed bias. Between calibrations the band, the trim and the bias stay as they are while the die temperature moves, and the integral DAC must take up whatever the ring drifts. The bias is now the sum of a PTAT share and a Vgs/R share, set so that the tail current at a held trim stays within 2.2% from -40 to 125 C at tt, ss and ff (see the note on the held-trim tail drift).

The `drift` bench measures the case. At the corner's process, supply and passives it runs `trim::calibrate` at 25 C, then measures the ring with its integral DAC, idle steering, ring buffer and the divider at N = 15 as load. The band is the one of the two around 3.75 GHz whose code for 3.75 GHz lies nearer mid code. With the same trim and band, only the temperature of the deck is then changed to 125 C and to -40 C, and the ring is measured again at DAC codes 0, 512 and 1023. The drift is the change of frequency at mid code. The DAC's half range is the smaller of the changes from mid code to either end at 25 C. The code for 3.75 GHz at each temperature is interpolated between the three codes and extended along the end segment where it falls outside 0 to 1023.

| Corner | Trim | Band | Code at 25 C | DAC half range | Drift at 125 C | Code at 125 C | Drift at -40 C | Code at -40 C |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V | 74 | 6 | 640 | 7.15 % | +11.82 % | -137 | -4.41 % | 951 |

The tt row is from `signoff sim signoff/kumex.toml drift --corner tt_0p70v_25c` (transistors, 601 CPU seconds). The bias with a PTAT core alone gave +31.6% and -20.7% at the same corner. The ss and ff corners and the crossings were not run with the present bias.

The ring itself drifts far more at constant current than the 3.3% over -40 to 125 C given for it in the architecture. With the tail current within 1.4% over temperature at tt, the ring still moves by +11.8% at 125 C and -4.4% at -40 C, because the rail voltage that the same current sets falls as the devices warm. The case still holds when hot. Interpolated linearly between 25 and 125 C, the code for 3.75 GHz at tt moves by about 7.8 codes per degree from 640 and reaches code 0 at about 107 C. It stays inside the DAC when cold.

A bias whose current falls with temperature would cancel most of it. From operating points of `bias` alone, dropping the PTAT share and forcing the Vgs of a 32-fin sense device across 78 kOhm gives 3.72, 3.39 and 2.86 uA at -40, 25 and 125 C at tt. Through the mirrors of `tdc_dac` (about +8% from 25 to 125 C and -3% from 25 to -40 C) that is a tail current of about -9% at 125 C and +6% at -40 C, and with the measured gamma of 0.8 an estimated held-trim drift of +3.8% and +0.5%. It also raises the bias by 11% at ff and -40 C, which moves the ff trim from about 103 towards 111 of 127 before mismatch. That bias is an estimate from these operating points and was not run in the ring or drift benches.
