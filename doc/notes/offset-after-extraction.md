# Offset after extraction

The offset row read 20.3 mV at 3 sigma of 30 samples on the schematic (whole run of commit 4d1c76f) and 13.96 mV with the core extracted (CI run of commit acce31a, the same seeds). The sample sigma fell from 6.64 mV to 4.45 mV.

The kit's mismatch model was read to find why. The threshold and mobility draws of sg13_hv_nmos and sg13_hv_pmos scale with one over the square root of the instance's whole gate area, so they are the same for one instance of 16 fingers as for 16 instances of one. The length and width draws are a fixed 3 nm an instance. On the schematic, a multi-finger quad switch or pair device takes one length draw for all its fingers, and after extraction each finger takes its own, so the extracted core averages the length error over its fingers. A 3 nm draw on the quad's 0.45 um is 0.7 % of its current, and on the 0.5 um pair 0.6 %, so the quad's duty error and the pair's share lead the change. The loads are rppd, whose draws are not per finger, and the followers stay schematic, so neither moves.

Three runs of the offset bench at tt with 60 samples each, on the schematic (`signoff sim` with --schematic) of copies of commit a5d8433, tested that reading. They are given in the next table.

| Schematic | 3 sigma | Sigma |
|---|---|---|
| as drawn in netlist/ | 19.17 mV | 6.15 mV |
| each quad switch as four single-finger instances | 13.40 mV | 4.34 mV |
| each pair device as sixteen single-finger instances | 18.22 mV | 5.94 mV |

The quad leads. Split into its fingers, it alone brings the schematic to the extracted figure, and the pair moves the offset by less than the spread of 60 samples. The loads and the followers were not split, since the loads are rppd and the followers are not drawn.

`make offset-200` was then run once with the core extracted (commit 0070fda, outside CI). It gave 12.95 mV at 3 sigma of 200 samples (sigma 4.31 mV, samples from -12.8 to 11.7 mV), within the plan's internal budget of 20 mV, where the schematic of commit 8184914 had given 21.9 mV.
