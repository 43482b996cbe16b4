# Noise estimate counted commutated noise at the IF

The first noise bench referred the whole 2 MHz output noise of the held circuit to the input and read 32.1 dB. Device by device, the 2 MHz noise at the IF outputs was led by the two 20 kohm gate-bias rppd resistors of the pair (131 nV/sqrt(Hz) each at the outputs) and the pair's flicker noise. In the running mixer that low-frequency current is commutated by the quad to the LO harmonics, so it does not reach the IF.

The IF side of the estimate now counts only the quad, its loads and the followers, taken from the device totals of the 2 MHz run, and the post script checks that the device totals add up to the printed total within 1 %. The estimate at typical is 14.66 dB.

Shorter pair fingers (5 um, 32 fingers) were tried to cut the gate resistance noise and raised the estimate to 14.83 dB, so the pair keeps 10 um fingers.
