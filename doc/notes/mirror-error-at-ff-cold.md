# Quad current under a mirror error at ff_cold

This run was made outside CI to test the design review's case of a tail that reads low and a bleed that reads high. A copy of commit 8184914 had the bleed sources widened by 3 % (113.3 um) and the tail narrowed by 5 % (1235 um), with the bias replicas unchanged, and the conversion and compression benches were run at ff_cold.

The quad-half current fell from 0.830 to 0.738 mA and the conversion gain from 14.44 to 14.28 dB. The input 1 dB compression moved from -8.25 to -8.91 dBm, which still meets the specification's -12 dBm. No change was made.
