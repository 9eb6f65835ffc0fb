# Behavioural oscillator corrects the same edge it is measuring

With the behavioural PFD and oscillator, a 100 ps error fell to 85 ps after one cycle, a gain of 0.15 a cycle where beta is 0.18. The model drew the divided edge from the present ring phase, so an UP pulse sped up the very edge that ends it, and the pulse shortened itself by 1 / (1 + beta).

In the circuit the fb edge leaves the divider a fixed delay after the ring edge that makes it, and a pulse shorter than that delay only moves the next edge. The model now passes UP and DN through an event-domain delay equal to the fitted divider delay before they reach the phase integrator. The same case then fell from 100 ps to 81.9 ps, a gain of 0.181.
