# Tail drain reference tracks the tail's saturation voltage

The pair gate bias put the tail's drain at 75 uA through 4.4 kohm of rppd. That voltage moves with the resistor corner, while the tail's saturation voltage moves with the MOS corner and temperature, so the two part at the crossings. Slow MOS with fast passives at 85 C and 3.0 V left the tail 0.058 V above its saturation voltage in the conversion bench, and fast MOS with slow passives at -40 C held it 0.19 V above, where the extra drain voltage is headroom taken from the quad.

The rppd is replaced by a reference built from the tail's own unit. A tail replica of 2 units at the tail's current density sinks at rft, the node that copies the tail's drain, and a follower of one unit holds rft at the gate-source voltage of a stack of six units in series, less its own gate-source voltage. The stack carries 50 uA, so it runs at about six times the unit's density, and rft sits a share of the overdrive above the saturation voltage. The level shift is set by the ratio of device densities alone, so it follows the tail over MOS corner and temperature, and no resistor corner enters it. No loop is formed, and every device of the reference is a whole NMOS or PMOS unit.

The stack height was chosen from operating points of the whole mixer at the five corners and the three crossings. The least tail margin of each trial is given in the next table, with the stack current 25 uA a PMOS unit and the follower current the replica's less the 75 uA of the pair replica.

| Stack height | Replica units | Follower units | Stack current | Least tail margin | Most tail margin |
|---|---|---|---|---|---|
| rppd, before | | | | 0.065 V | 0.195 V |
| 4 | 2 | 1 | 50 uA | 0.080 V | 0.127 V |
| 5 | 2 | 1 | 50 uA | 0.119 V | 0.157 V |
| 6 | 2 | 1 | 50 uA | 0.149 V | 0.184 V |
| 7 | 2 | 1 | 50 uA | 0.175 V | 0.210 V |
| 6 | 3 | 2 | 50 uA | 0.100 V | 0.122 V |
| 6 | 2 | 1 | 25 uA | 0.038 V | 0.094 V |

A stack of 6 was taken, since the transient takes a further 0.007 V from the operating point's margin and extraction may take more.

The diagnostic bench of signoff/margins.toml was then run at every corner on the final netlists. Its tail margins, the least over the read window with the saturation voltage of each time point, are given in the next table against the conversion bench's figures for commit a3d1686, which used the saturation voltage at rest.

| Corner | Before | After |
|---|---|---|
| tt | 0.130 V | 0.153 V |
| ss_cold | 0.168 V | 0.130 V |
| ss_hot | 0.123 V | 0.147 V |
| ff_cold | 0.137 V | 0.163 V |
| ff_hot | 0.072 V | 0.148 V |
| ss_bcs_hot | 0.058 V | 0.145 V |
| ff_wcs_cold | not run | 0.135 V |
| ss_bcs_cold | not run | 0.158 V |

The least tail margin over the eight corners is 0.130 V at ss_cold, against 0.1 V held by the margin_tail row. At ss_cold and ff_wcs_cold the tail's drain now sits 0.04 to 0.05 V lower than before, and that headroom went to the quad.
