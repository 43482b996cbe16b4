# Block tables of the quad solver

## 1. Design

The quad solver of the model reads four tables at each corner, all taken with the core extracted. The transconductor and bleed are measured with both quad-source nodes (x_p and x_n) forced by voltage sources at nine levels referred to vb_lo (seven before the note "Model's forced levels at the pair's triode edge"), the quad off and the RF stepped from 50 ohm, so that each forcing source's current is the current that the pair and the bleed draw out of its node, with C_x shorted and the pair's headroom at that level included. The same forced nodes give C_x from an .ac run at twice the LO, with the quad gates held and at the crossing. A DC sweep of one kit device of the quad's size gives I_D over gate-source, source and drain-source voltage, and a DC sweep of the followers gives their transfer. The decks are bench/model_forced.sp and bench/model_device.sp, and the readers are in model/tables.py.

The readers are listed in the next table. Each raises ModelError on a missing file, a missing vector or a malformed table.

| Reader | Returns |
|---|---|
| `tables.transconductor(folder, order=7)` | levels (V), vb_lo, delays per side (s), coefficients per side as an array of levels by c_0 to c_7 (A/V^k), fundamental and DC residuals per side and level |
| `tables.source_capacitance(folder)` | levels (V), C_x per side held and at the crossing (F), mutual capacitance of x_p and x_n per gate bias (F) |
| `tables.device(folder)` | a Device whose `current(vg, vs, vd, clamp=False)` gives I_D and its slopes by vg, vs and vd over arrays of one shape |
| `tables.follower(folder)` | a Follower, callable from drain voltage to output and with `slope(drain)` |

The current drawn out of a side's node is sum c_k v(t - delay)^k, with v the RF source's EMF. The delay is one per side and lies within a quarter RF period, and c_1 carries the side's sign (positive for the driven side p, negative for n). c_0 is the current without RF. c_1 and c_3 come from the small steps by least squares of I/A = c_1 + (3/4) c_3 A^2, as the held fit takes a1 and a3, and c_2 from the DC shift of the same steps, c_0 + c_2 A^2 / 2. c_4 to c_7 come from the large steps with the lower orders fixed, the odd ones from the fundamental and the even ones from the DC level. The device table is a tensor-product natural cubic spline through the sweep's points, so it meets every point and is continuous in value, slope and curvature. A point off the grid raises ModelError, and with clamp=True it is taken at the nearest edge and marked in the returned outside array, which the solver can check. The follower is a monotone cubic (Fritsch and Carlson) through its transfer.

`tables.DECKS` names both decks and the files that each writes, and the model command runs them beside its other decks. The forced deck also takes the admittance of the forced nodes with the quad off (gates 2 V below vb_lo) at 868.5 MHz, self and mutual, which `tables.pair_side(folder)` reads. The model needs it because the held core's source nodes move 0.78 V per volt of EMF, and the pair's drain then pulls its own gate (the note on the model's gain against the transistors, section 4.2). The readers as first written took about 0.35 s for 43,000 points. The model evaluates the four quad devices in one call at each step, and the device reader now gathers the 64 spline coefficients of a point by flat index and contracts one axis at a time. With fewer time steps and search levels (the note on the model bench's run time, section 9), these changes cut the model's solution at tt from 100 s to 25 s of CPU.

## 2. Range of x under the LO

The forced levels must cover every value that x takes under the LO. The whole mixer was run with bench/model_source_range.sp (bench/sources.inc and netlist/ilmix.spice, the core extracted) over one IF period after 30 ns, so that every phase of the RF against the LO is passed. The extremes of x_p and x_n, referred to vb_lo, are given in the next table together with the drains' range.

| Corner | RF (dBm) | vb_lo (V) | x less vb_lo, least (V) | x less vb_lo, most (V) | Drains (V) |
|---|---|---|---|---|---|
| tt | -30 | 1.916 | -1.046 | -0.659 | 2.04 to 2.19 |
| tt | -6 | 1.916 | -1.163 | -0.240 | 1.26 to 2.96 |
| ss_cold | -30 | 1.958 | -1.121 | -0.697 | 1.64 to 1.82 |
| ss_cold | -6 | 1.958 | -1.252 | -0.192 | 0.88 to 2.59 |
| ss_cold | -3 | 1.958 | -1.288 | +0.288 | 0.80 to 2.67 |
| ss_hot | -30 | 2.060 | -1.149 | -0.790 | 1.61 to 1.74 |
| ss_hot | -6 | 2.060 | -1.271 | -0.475 | 1.03 to 2.33 |
| ff_cold | -6 | 1.779 | -1.066 | +0.010 | 1.63 to 3.43 |
| ff_cold | -3 | 1.780 | -1.089 | +0.548 | 1.48 to 3.55 |
| ff_hot | -6 | 1.802 | -1.071 | -0.288 | 1.22 to 2.59 |

The runs were made on commit 45d7f86 with the corner's kit header and extracted cells of the CI run of commit 9d6417a, whose mixer netlists are the same. Each run cost 116 to 157 CPU seconds. At -30 dBm x swings at twice the LO between about vb_lo less 1.15 V and vb_lo less 0.66 V. At large RF the starved side's node rises well above that, because the bleed charges it once the pair's current falls below the bleed's, and at -3 dBm it reaches vb_lo plus 0.55 V at ff_cold, 2.33 V, above its own drain. The quad's gates swing between vb_lo less 0.65 V and vb_lo plus 0.61 V. Over these runs the quad devices see V_GS from -1.05 to 1.82 V and V_DS from -1.16 to 2.84 V, and the drains fall to 0.80 V at ss_cold, below the 1.2 V that was expected. ss_hot and ff_hot were not run at -3 dBm, nor ff_cold and ff_hot at -30 dBm.

## 3. Levels

The forced levels are vb_lo less 1.4, 1.15, 0.9, 0.6 and 0.25 V, and vb_lo plus 0.15 and 0.6 V. They are closest at the low end, where the pair leaves saturation and c_1 at tt falls from 4.39 mS at the top level to 4.15 mS at vb_lo less 1.15 V and 2.92 mS at vb_lo less 1.4 V. A DC sweep of the forced nodes without RF showed the pair's current bending below vb_lo less 1.3 V at tt, ss_cold and ss_hot. The top level takes in the starved node at -3 dBm, and at 3.0 V it puts the bleed in triode, where C_x at ss_hot rises from 231 fF at vb_lo plus 0.15 V to 480 fF.

The RF levels are those of the held fit for c_1 to c_3 (-40, -35, -30, -25, -20 and -17 dBm) and -14, -10, -7, -5 and -3 dBm for the higher orders, after one step without RF. Order 7 was chosen over order 5 because the large steps need two odd and two even terms. At tt order 5 misses the DC levels by 0.07 to 0.25 uA and the fundamentals by 1e-4 to 8e-4 at the upper six levels, and order 7 by 0.03 to 0.07 uA and at most 6e-5. At the lowest level the misses are 3.4 uA and 5e-4 with order 5, and 0.32 uA and 1.2e-4 with order 7.

## 4. Settle and window

Each RF level lasts two RF periods and is read over its second, so a forced level's transient is 24.25 RF periods, 27.9 ns. Forcing x removes the drains' ringing that sets the held deck's settle of 18 ns, and the fundamental settles within one period. The figures that chose the window come from one forced level (vb_lo less 0.6 V) at tt with steps of 12 RF periods, read with each window in turn, and are given in the next table for side p.

| Settle (periods) | Read (periods) | c_1 (mS) | c_2 (mA/V^2) | c_3 (mA/V^3) |
|---|---|---|---|---|
| 1 | 1 | 4.34414 | 0.5833 | -2.9457 |
| 1 | 2 | 4.34414 | 0.5813 | -2.9467 |
| 2 | 2 | 4.34414 | 0.5775 | -2.9498 |
| 3 | 3 | 4.34414 | 0.5725 | -2.9525 |
| 6 | 6 | 4.34415 | 0.5598 | -2.9625 |
| 10 | 2 | 4.34415 | 0.5550 | -2.9665 |

c_1 holds to 2e-6 from the first period on. c_3 moves by 0.7 % between a read after one period and one after ten, and c_2 by 5 % on side p and 7 % on side n. The drift that moves them has a time constant of tens of ns, and the study does not show where it ends. Its source was not traced, but vb_lo itself moves by up to 0.5 mV over a forced run. A polynomial without memory cannot hold such a drift, so the tables keep the fast part of the DC shift and leave the slow part out.

Three measurement choices were needed for the DC levels. The levels change over 10 ps just after a peak of the sine. A level changed at a zero crossing leaves the 64 ns gate coupling a decaying offset of the EMF step over omega RC, which at tt read as a DC shift of -65 nA at -40 dBm against the 12 nA of c_2, and halved c_2. Each read window ends where the next level's ramp starts. The DC level and fundamental come from a least-squares fit of the DC and eight RF harmonics to the samples themselves, because the trapezoid over ngspice's unevenly spaced points read a period's DC level up to 0.8 uA off at -17 dBm, where the shift is near 2.4 uA.

The transient's step is bounded at 46 ps, twice the benches' 23 ps. Against 23 ps at tt this moved c_1 by at most 0.16 %, c_3 by at most 0.7 % and c_2 by at most 1.5 % (away from the level where c_2 crosses zero), and it halved the run.

## 5. Device and follower tables

The device table spans source 0.45 to 2.55 V in steps of 0.1 V, gate-source -1.2 to 2.1 V in steps of 20 mV and drain-source -1.9 to 3.2 V in steps of 0.1 V, 190,000 points, which covers every bias of section 2 with at least 0.15 V of margin. The deck holds the device alone, because a DC sweep solves every node of the deck at every point, and with the bias block beside it the sweep ran more than ten times slower. The table was checked at tt against sweeps halfway between its points, and the largest errors of the interpolated current are given in the next table.

| Coordinate halfway | Error at 0.3 to 1.5 mA, largest | Error at 0.3 to 1.5 mA, 99th percentile | Error above 1.5 mA, largest |
|---|---|---|---|
| V_GS | 5.8e-5 | 4.7e-5 | 1.0e-4 |
| V_S | 6.7e-5 | 5.9e-5 | 1.0e-4 |
| V_DS | 5.2e-3 | 3.3e-3 | 1.4e-4 |
| all three | 5.2e-3 | 3.3e-3 | 1.4e-4 |

The drain-source step sets the error, and a step of 50 mV would cost about 4 s more a corner. The table loads in about 1.2 s, and 43,000 points are evaluated in 0.35 s.

The followers hang on sources of their own in the forced deck, biased from ilmix_bias through vb_tail and loaded by 2 pF, and their input is swept from 0.6 to 3.7 V in steps of 20 mV. At tt the output is 0.590, 1.002 and 1.421 V at inputs of 1.5, 2.0 and 2.5 V, with slopes of 0.817, 0.833 and 0.842.

## 6. Cost

The CPU seconds of each deck are given in the next table, as ngspice's own total elapsed time and as the user and system seconds of /usr/bin/time. The runs were made one at a time, beside two or three other simulations on the same machine.

| Deck | tt, ngspice (s) | tt, user and system (s) | ss_cold, ngspice (s) | ss_cold, user and system (s) |
|---|---|---|---|---|
| model_forced.sp | 26.4 | 25.9 and 0.4 | 22.1 | 21.8 and 0.3 |
| model_device.sp | 4.0 | 3.7 and 0.4 | 4.0 | 3.7 and 0.3 |
| Both | 30.4 | 30.4 | 26.1 | 26.1 |

In the forced deck at tt the follower sweep and the 35 operating points and .ac runs take about 8 s, since each operating point needs gmin stepping, and the seven transients of 5,160 time points the rest, 3.5 ms a point. Run through model.simulate with two decks at once and more load on the machine, the same decks took 33.1 and 4.1 s at tt and 31.8 and 4.2 s at ss_cold, and 31.9 to 34.6 s and 3.9 to 5.4 s at ss_hot, ff_cold and ff_hot.

## 7. Figures at tt and ss_cold

The held x level is the quad-source voltage of the held core at its operating point, with the gates at vb_lo plus and minus 0.5 V as in the held deck. It is 1.1974 V (vb_lo less 0.717 V) at tt and 1.1630 V (vb_lo less 0.793 V) at ss_cold. The tables' figures at that level, taken straight between the neighbouring forced levels, are given in the next table beside the held fit of the CI run of commit 9d6417a at the same corner. The held fit's a1 and a3 are differential, half the difference of the two sides' currents, so the table also gives half the difference of the forced sides.

| Figure | tt | ss_cold |
|---|---|---|
| C_x held, p (fF) | 229.3 | 233.1 |
| C_x held, n (fF) | 220.9 | 224.0 |
| C_x at the crossing, p (fF) | 221.7 | 227.6 |
| C_x at the crossing, n (fF) | 213.3 | 218.6 |
| Mutual C of x_p and x_n (fF) | 14.1 | 14.8 |
| c_0 (mA) | 0.8420 | 0.8274 |
| c_1, p (mS) | 4.3268 | 4.7593 |
| c_1, n (mS) | -3.4538 | -3.8266 |
| c_3, p (mA/V^3) | -2.9657 | -4.1349 |
| c_3, n (mA/V^3) | 2.9547 | 4.1402 |
| c_2, p (mA/V^2) | 0.5703 | 0.6915 |
| c_2, n (mA/V^2) | -0.3712 | -0.4619 |
| Delay, p (ps) | 12.3 | 9.7 |
| Delay, n (ps) | 49.1 | 47.3 |
| Half difference of c_1 (mS) | 3.8903 | 4.2929 |
| Held fit a1 (mS) | 3.5190 | 3.9000 |
| Half difference of c_3 (mA/V^3) | -2.9602 | -4.1376 |
| Held fit a3 (mA/V^3) | -3.7235 | -5.0488 |

The tables were made with `python3 -c "import sys; from model import simulate, tables; F = sys.argv[1]; simulate.start_file(F, '.'); [simulate.run(simulate.compose(t, F + '/header.spice', F + '/cells.spice', F), F, o) for t, o in tables.DECKS.values()]" FOLDER` on commit 45d7f86 with this note's decks and readers, in a folder holding the corner's header.spice and cells.spice of the CI run of commit 9d6417a. The mutual capacitance is that at the held level and does not depend on the gates, since the drains are held at AC ground.

The driven side carries 0.556 of the short-circuit current at tt and 0.554 at ss_cold, beside the held core's driven share of 0.558 and 0.556. The forced c_1 stands 0.87 dB above the held a1 at tt and 0.83 dB at ss_cold. The held core's x node is not shorted, and at its operating point an .ac run at tt moved x_p by 0.78 V per volt of EMF, with the quad's source conductance near 5 mS and C_x near 229 fF, so the held fit's a1 carries that node's loss. The forced c_3 is 20 % smaller in magnitude than the held a3 at tt and 18 % at ss_cold, for the same reason. These C_x values are 65 to 68 % above the 139 fF that the held deck's charge method reads at both corners (the model's source_capacitance_ff), and the solver's gain against the transistors must bear them out.

Below vb_lo less 1.15 V the pair leaves saturation. At vb_lo less 1.4 V at tt, c_1 falls to 2.92 and -2.38 mS, c_2 changes sign, C_x rises to 403 fF on side p, and the fundamental residual is largest, at 1.2e-4. The largest residuals at any corner are 8.4e-4 of the fundamental and 0.72 uA of the DC level, both at ff_cold at the lowest level.

## 8. Tests and limits

tests/test_model_tables.py fits back a cubic and a quintic transconductor written as forced runs on unevenly spaced time points with known delays, catches a doubled c_3, recovers known capacitances, checks a square-law device table (tests/cases/tables/device_square_law.txt, written by write_cases.py beside it) at its points to 1e-12 A, between its points within 1 % of the largest current and 6 % of the largest gm, and against finite differences, and refuses missing files, missing vectors, garbled rows, wrong levels, a short run, an uneven or incomplete grid and an inductive admittance. The square law's curvature jumps at the saturation edge, which sets its 6 % on the 0.2 V drain grid of that case.

The following were not done. The model command does not run the decks yet. The slow part of the DC shift is left out of c_2, as section 4 says. C_x comes from the forcing sources' admittance with the drains at AC ground, so the quad's gate-to-drain overlap belongs to the drains' states and not to C_x, and C_x at a forced level that the quad would not take at a gate bias (a low level with the gates held) holds a strongly-on device's gate capacitance. ss_hot and ff_hot were not run at -3 dBm, so their x range rests on the other corners. The whole model bench was not timed, and on CI's machines, 1.4 to 2 times slower, the two decks would take about 42 to 61 s at tt.
