# Energy window and sampled trigger edges

The energy post takes the trigger period from the last five rising edges and closes its window 0.9 periods after the last one. A test record with 0.1 ns trigger ramps on 0.3 to 0.7 ns steps put the interpolated edges up to 75 ps off, and the 50 ps error in the four-period window moved the energy per pulse by 0.02%.

The ramps in that test were lengthened to 2 ns so that the steps resolve them. ngspice resolves the edges of the kit buffers that drive TRIG in the benches, but a bench that saves TRIG on a coarse output step must keep its edges resolved for the same reason.
