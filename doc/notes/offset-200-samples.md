# Offset over 200 samples

`make offset-200` was run outside CI on the netlists of commit 8184914. It gave a differential IF offset of 21.9 mV at 3 sigma of 200 samples (sigma 7.19 mV, samples from -20.5 to 21.6 mV), against the specification's 30 mV and the plan's internal budget of 20 mV. The 30-sample row in CI reads 24.0 mV.

The offset meets the specification but sits 10 % above the internal budget. The 30-sample estimate has a standard error near 13 %, so the 30 mV limit lies about 2.8 standard errors above the 200-sample figure, and a change that reorders the mismatch draws is unlikely to fail the row. No change was made. The follower VGS and quad threshold shares are the first to revisit, with the layout.

With the core drawn and extracted (commit 0070fda), `make offset-200` gave 12.95 mV at 3 sigma of 200 samples (sigma 4.31 mV). The note on the offset after extraction gives the reason for the fall, which is the quad's length mismatch drawn once a finger.
