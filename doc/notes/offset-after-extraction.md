# Offset after extraction

The offset row read 20.3 mV at 3 sigma of 30 samples on the schematic (whole run of commit 4d1c76f) and 13.96 mV with the core extracted (CI run of commit acce31a, the same seeds). The sample sigma fell from 6.64 mV to 4.45 mV.

The kit's mismatch model was read to find why. The threshold and mobility draws of sg13_hv_nmos and sg13_hv_pmos scale with one over the square root of the instance's whole gate area, so they are the same for one instance of 16 fingers as for 16 instances of one. The length and width draws are a fixed 3 nm an instance. On the schematic, a multi-finger quad switch or pair device takes one length draw for all its fingers, and after extraction each finger takes its own, so the extracted core averages the length error over its fingers. A 3 nm draw on the quad's 0.45 um is 0.7 % of its current, and on the 0.5 um pair 0.6 %, so the quad's duty error and the pair's share lead the change. The loads are rppd, whose draws are not per finger, and the followers stay schematic, so neither moves.

This was worked from the model file and the two runs. No run with one block's mismatch switched off was made, so the share of each block is not measured.
