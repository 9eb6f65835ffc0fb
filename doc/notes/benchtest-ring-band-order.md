# Ring bench took fmin, fmax and the band overlap by band position

The ring bench read fmin from the last band at code 0, fmax from the first band at the top code, and the overlap of bands b and b + 1 as the top-code frequency of b + 1 less the code-0 frequency of b. Each of these holds only while every band is slower than the one before it. Given the same three bands in ascending order, the tests read fmin and fmax from the wrong bands and an overlap of 1.2 GHz where the bands overlap by 0.1 GHz. A band lying inside its neighbour, as a fault in the band decode or the cap bank can give, read 0.6 GHz of overlap where there is 0.4 GHz.

fmin and fmax are now the least and the greatest frequency over all bands at both ends of the integral DAC. The overlap of two bands adjacent in code is the lower of their two upper ends less the higher of their two lower ends, so either band may be the faster one and a gap still gives a negative figure. The bands of the ring slow down at every step of the code, so the figures of the tt run do not change.
