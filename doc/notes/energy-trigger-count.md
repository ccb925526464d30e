# Trigger train of the energy bench

The energy bench first drove TRIG with a periodic source that kept running to the end of the transient. Its sixth edge fell inside the record, so the post placed the four-period window after that edge and found the record too short. TRIG now comes from a PWL with exactly five edges 100 ns apart, and the window covers the last four pulses.
