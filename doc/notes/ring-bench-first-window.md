# First window of a bench transient read low

The steering and gamma runs first measured the nominal point in the first 3 ns window of the transient. Repeated windows at the same code read 3.3019 and 3.3016 GHz, while the first window read 3.2889 GHz at the same ring current. Gamma from a 128 LSB code step then came out as 0.95, 0.92 and 0.62 at low, mid and high code, against 0.79 from the UP and DN runs.

The ring and its AC-coupled buffer need more than the 1 ns settling allowed to leave the operating point. Every transient of the bench now starts with a copy of its first window that is not measured, and gamma from the code step reads 0.77 to 0.79 at the three codes.
