# Steering spread took the sign of the gains

The ring bench divided the range of the three steering gains by their mean. Gains of a reversed sign, as a swapped UP and DN pair would give, then read a negative spread, which passes any upper limit. Gains of -17.40, -17.34 and -17.28 % read -0.69 %.

The spread is now divided by the magnitude of the mean, and gains that average to zero are an error. The three gains of the tt run are positive, so its figure does not change.
