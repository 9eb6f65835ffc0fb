# The model's first correction misses the transistors' by more than 10%

The loop bench holds the model bench's model to the ten-cycle runs on transistors alone by its first correction to 50 ps steps, within 10%. At tt the model gave -13.48 ps to the UP step against -11.47 ps on transistors, and 11.46 ps to the DN step against 13.09 ps, 17.5% and 12.5% off. At ss the two were 11.3% and 6.8% off, and at ff 35.7% and 13.4%.

Two causes were found. The model applies no divider delay, so an UP pulse that ends on an fb edge moves that edge in the model, while on transistors the edge comes from a ring edge before the pulse began. In the loop bench's model run with the UP step at tt, the fb edge placed 50 ps late read a first phase error of 44.5 ps, and the UP correction includes that move. With DN the edge does not move, and the transistor loop corrects 1.133 times beta times the step, where the model's PFD and steering give 0.99 of it. The same first edge is the largest difference in the comparison with the settling runs from the lock code (14.0 ps of the 100 ps step at tt).

Not fixed. The divider delay in the model (pending as `model-divider-delay`) would remove the first cause, and the second needs the PFD's pulse widths and the steering's response on transistors in the model.
