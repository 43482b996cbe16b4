# Model gain against the transistors

## 1. Failure

The first model took the quad's commutation coefficient point by point from its steering curve. The curve comes from the held core with a small 868.5 MHz tone and a slow ramp of the gate difference (100 ns each way, up and down averaged), and the switching function p(t) of the LO run's gate waveform gave c1 as half the fundamental of p(t). With that coefficient the model's conversion gain read high at every corner, beyond the agreement row's 0.5 dB at ss_hot. The figures in the next table come from `signoff sim signoff/ilmix.toml model` at each corner, core extracted, with the decks and model of commit 134eb0b, run before its offset part was added.

| Corner | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|
| tt | 14.105 | 13.745 | +0.36 |
| ss_cold | 15.668 | 15.258 | +0.41 |
| ss_hot | 12.985 | 12.373 | +0.61 |
| ff_cold | 14.935 | 14.653 | +0.28 |
| ff_hot | 12.190 | 11.792 | +0.40 |

## 2. Attempts

Three attempts were made to find the missing loss inside the point-by-point model, each at tt.

1. The steering curve was taken with a 100 MHz tone in place of the RF tone. The model's gain moved from 14.15 to 14.13 dB, so the steering does not depend on the tone's frequency.
2. The held core was driven at its quad gates by an ideal sine of the LO buffer's amplitude (1.117 V gate to gate). It gave 13.711 dB, against 13.745 dB for the whole mixer, so the LO buffer's waveform and loading are not the cause. The same run at an 8 ps step gave 13.717 dB, so the transient's step is not the cause. The followers gave -1.570 dB in that run and -1.566 dB in the held .ac run, so the IF side is not the cause. The quad's IF current was 2.081 mS per volt of RF at the rf pin, against 2.177 mS for a1 times the point-by-point c1, so the loss of 0.39 dB lies in the core's commutation itself. With a near-square LO of the same peak (a tanh of three times the sine) the difference fell to 0.27 dB.
3. The quad's transconductance follows its own current, which the charging of the source nodes moves by up to 0.5 mA near each crossing, so more of the RF current is lost to C_x there. Taking the quad's gm as the square root of its current, or as proportional to it, moved the gain by 0.005 dB and 0.027 dB at tt, 0.002 and 0.016 dB at ss_hot. That is far too little.

The loss is therefore a dynamic one, which a steering curve taken at rest cannot give. The source node's time constant C_x / gm is 35 to 40 ps against an LO transition of about 135 ps, and the pair's drain moves with the source node at twice the LO frequency, so the quad does not follow its gates point by point.

## 3. Fix

The model now reads the quad's commutation from a run of the held core whose gates are driven by the LO buffer's own waveform (each gate as the sum of its first seven LO harmonics from the LO run, in a behavioural source; a repeated PWL of one period was tried first and ran several times slower, with a breakpoint every 9 ps), with the RF at -30 dBm. The IF current at the quad drains over a1 times the source amplitude gives the coefficient, and the gain chain keeps the transconductor's a1 from the fit, the load and followers from .ac runs and the rf port's share. The point-by-point coefficient is still computed, because the compression run uses its switching function, and the model bench prints its gain as quasi_static_cg_db beside the gain used. The noise figure takes the trapezoid whose coefficient equals the one measured under the LO.

The figures with the fix, from the CI run of commit 22c949f, are given in the next table.

| Corner | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|
| tt | 13.74 | 13.75 | -0.008 |
| ss_cold | 15.24 | 15.26 | -0.019 |
| ss_hot | 12.36 | 12.37 | -0.014 |
| ff_cold | 14.65 | 14.65 | -0.007 |
| ff_hot | 11.79 | 11.79 | -0.002 |

With the quad's commutation measured, the agreement row mostly checks the rest of the chain: the cubic's linear term, the rf port's share, the loads, the load pole and the followers, each from its own run, against the whole mixer with its LO buffer. The quad's dynamic loss is not explained by the model, only measured, and it costs 0.28 to 0.62 dB of gain against point-by-point steering.

## 4. The quad in time

The model now predicts the quad's commutation instead of measuring it ("ilmix architecture", section 5.1). The quad's source nodes and drains are solved in time over one LO period at each phase of the RF against the LO, from a forced-source table of the transconductor, the pair side's admittance with the quad off, C_x with the gates held and at the crossing, a DC table of one kit device and the LO buffer's own waveform. The commutation deck and the switching deck are gone, and the conversion deck runs at an 8 MHz IF, with the RF at 874.5 MHz, so that one IF period lasts 125 ns.

### 4.1 Last comparison with the commutation transient

The commutation coefficient is the drains' IF current over the held core's a1 times the source amplitude at -30 dBm. The last figures that the commutation deck measured (CI run of commit 9d6417a) are set beside the coefficient that the quad in time predicts (`signoff sim signoff/ilmix.toml model -j 5` on commit 333f1f1, core extracted, whose figures the CI run of commit d2c7c8b repeated) in the next table.

| Corner | Measured under the LO | Predicted | Predicted less measured (dB) |
|---|---|---|---|
| tt | 0.5902 | 0.5759 | -0.21 |
| ss_cold | 0.5932 | 0.5776 | -0.23 |
| ss_hot | 0.5659 | 0.5481 | -0.28 |
| ff_cold | 0.6006 | 0.5864 | -0.21 |
| ff_hot | 0.5746 | 0.5588 | -0.24 |

The point-by-point coefficient read 0.15 to 0.60 dB above the measured one, and the prediction reads 0.21 to 0.28 dB below it. The first cut of the prediction divided the drains' IF current by the forced table's c_1, which carries no loss to the source node, so its coefficient read about 1 dB below these (0.5239 at tt), and the noise model's trapezoid of that coefficient needed a transition wider than the LO's swing: the bench stopped with "LO amplitude 1.118 V does not reach the pair's steering voltage 1.301 V" at tt. The coefficient is now taken over the held core's a1, the RF current that reaches the drains with the gates held, as the commutation deck took it.

### 4.2 Predicted gain against the transistors

The model's gain at the 8 MHz IF is set beside its conversion deck's in the next table, from the same run. The model's held gain, the same tables with the gates held at vb_lo plus and minus 0.5 V, is set beside the held core's .ac gain at 868.5 MHz in the last row (design review R18).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model at 8 MHz (dB) | 13.468 | 14.919 | 11.986 | 14.410 | 11.518 |
| Transistors at 8 MHz (dB) | 13.666 | 15.146 | 12.253 | 14.607 | 11.737 |
| Model less transistors (dB) | -0.198 | -0.227 | -0.267 | -0.197 | -0.219 |
| Model at 2 MHz (dB) | 13.577 | 15.066 | 12.152 | 14.490 | 11.605 |
| Model's held gain less the held .ac gain (dB) | -0.062 | -0.044 | -0.039 | -0.020 | -0.047 |

The agreement row, 0.5 dB, is met at every corner. The plan's aim of 0.2 dB without a measured coefficient is missed at ss_cold, ss_hot and ff_hot, by at most 0.067 dB, and signoff/pending lists it.

The first cut took the transconductor's current with both source nodes forced and nothing else on the pair's side. Its held gain read 0.50 dB above the held .ac gain at tt. An .ac run of the held core showed x_p moving 0.78 V per volt of EMF, because the quad's source conductance is near 5.5 mS. The pair's drain then pulls its own gate through its gate-drain capacitance, and the pair side's admittance with the quad off, 0.19 mS and 197 fF on each node with -0.15 mS between them at 868.5 MHz, takes that part. With the forced current, that admittance and the held core's node voltages, the drains' current met the held .ac gain within 0.036 dB. The model now holds the admittance's conductance on x less a copy of x high-passed at 53 MHz, so that it acts at the RF and the LO's harmonics and not at DC, where the forced table already holds the pair's slope.

### 4.3 Attempts at the aim of 0.2 dB

Three attempts to find the loss that the prediction adds were made at tt, each on the tables of the run above or on those of a run at tt outside signoff, through model.simulate, with the decks of commit fe5f2eb.

1. Steps. The solution at 64, 96 and 192 steps an LO period moved the gain by 0.0002 dB at most, and the IIP3 at ss_cold by 0.007 dB from 64 to 96 steps, so the time steps are not the cause.
2. Time scales. One solve through 2 us in time, 1733 LO periods with the RF at its own frequency, against the two time scales on the same tables (`make model-check` on commit cab8724, 64 steps an LO period), gave the gain within 0.0003 dB (13.5384 against 13.5381 dB at the IF pins) and the lower side's intercept of two tones at -30 dBm within 0.009 dB (1.1095 against 1.1185 dBm), against the plan's bounds of 0.02 and 0.1 dB. Each solve in time took about 8 minutes of CPU. The same check on that run outside signoff, with the decks of commit fe5f2eb at 96 steps, gave the same differences. The solution on two time scales is not the cause.
3. Source nodes. With the LO alone, x_p over the LO period in the model has a mean of 1.0888 V, a range of 0.884 to 1.243 V and a second LO harmonic of 0.173 V, against 1.0862 V, 0.870 to 1.242 V and 0.170 V in a whole-mixer transient at -30 dBm (the tables note's range run at tt). C_x lowered by 10 % raised the gain by 0.07 dB, the gates' injection taken out lowered it by 0.009 dB, and C_x at the crossing set equal to that with the gates held raised it by 0.02 dB. The source nodes' own motion is right, and none of these moves the gain by the 0.2 dB left.

The same model on the schematic core at tt (the margins configuration's cells with the schematic core, outside CI) read 0.198 dB low as well, so extraction is not the cause. What is left is the pair side's admittance, taken at 868.5 MHz and held constant over frequency, against the RF current's images at the RF plus and minus twice the LO, which the switching quad puts on the source nodes. Without it the gain reads 0.57 dB high at tt, so a 35 % error in it at 2.6 GHz would explain the loss. It was not measured at 2.6 GHz.

### 4.4 Least quad-half current

The plan's aim is a least quad-half current at -30 dBm within 0.03 mA of the starvation bench's at every corner. That bench reads the quad's devices, so it runs the schematic core, and the model was run on the schematic core for the comparison (`signoff sim signoff/ilmix.toml model -j 5 --schematic` on commit 333f1f1, outside CI). The figures are given in the next table beside the starvation bench's of the CI run of commit 9d6417a and the model's with the core extracted (the run of section 4.1).

| Corner | Model, schematic (mA) | Starvation bench, schematic (mA) | Model less bench (mA) | Model, extracted (mA) |
|---|---|---|---|---|
| tt | 0.355 | 0.330 | +0.025 | 0.291 |
| ss_cold | 0.188 | 0.243 | -0.055 | 0.186 |
| ss_hot | 0.415 | 0.389 | +0.026 | 0.346 |
| ff_cold | 0.296 | 0.299 | -0.003 | 0.259 |
| ff_hot | 0.392 | 0.425 | -0.033 | 0.386 |

The aim is met at tt, ss_hot and ff_cold and missed at ss_cold and ff_hot. Three changes were tried on the schematic tables at ss_cold, where the miss is largest. C_x at the crossing set equal to that with the gates held moved the least current by 0.0001 mA. The gates' injection taken out lowered it by 0.053 mA, the wrong way. C_x lowered by 10 % raised it by 0.028 mA, so only a C_x about 20 % below the measured one would meet the bench, against a measured C_x whose source-node motion matched the transistors' at tt with the core extracted (section 4.3). The quad's own capacitance is taken as a gate-source capacitance split between the two devices by their share of the current, and a charge model of each device, which the kit's table of DC currents does not give, is what is left to try. signoff/pending lists the aim as missed.
