# Operating point lost on an rppd that feeds only a cap_cmim

The first operating point of the whole mixer at typical put vb_tail at -1.1e16 V and drew only the 50 uA of the reference. A deck of three devices showed the cause. An rppd whose far end meets only a cap_cmim and MOS gates gives a singular operating point, and ngspice returns it without an error (the reference node went to -314 V). The same node with 1 Tohm to ground, or with the rppd replaced by an ideal resistor, solves at 0.835 V.

The fix is `rshunt=1e12` in the [spice] options of signoff/ilmix.toml, which places 1 Tohm from every node to ground. At 3.3 V that is 3.3 pA per node, far below any bias current of the mixer. The filter resistors of the bias block keep their decoupling capacitors.
