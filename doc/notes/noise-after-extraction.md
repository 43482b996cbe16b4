# Noise estimate after extraction

The noise bench at tt read 14.55 dB on the schematic and 13.62 dB with the core extracted (CI run of commit acce31a). The estimate fell, where extraction was expected to raise it, so the device totals of the two runs were compared.

The noise post script now finds the quad, the loads, the followers and the sinks by the nets of their terminals, and it fails unless each class has the schematic's number of fingers and total width. The extracted run passed that check with 16 quad fingers, four load strips of 2.5 um and the schematic's followers and sinks, so no device dropped out of the sum. A first try of the check failed on the drawn core with 8 of 16 quad fingers, because the extractor names drain and source by position, and half of the quad fingers came out with their ends swapped. Either end of a MOS now counts.

The fall comes from the pair and the bleed. The kit's sg13_hv_nmos takes a multi-finger device (ng = 16) as one PSP instance, and for the pair that instance gives 4.8e-10 V/sqrt(Hz) of gate-resistance noise and 2.6e-10 V/sqrt(Hz) each of bulk and well resistance noise at the quad drains. The extracted pair is 16 single-finger instances, whose root sum is 1.6e-10 V/sqrt(Hz) of gate resistance and 0.6e-10 V/sqrt(Hz) each of bulk and well, with the same channel noise (6.8e-10 V/sqrt(Hz) against 6.9e-10 V/sqrt(Hz)). The pair's total falls from 9.6e-10 to 7.6e-10 V/sqrt(Hz) a side.

signoff now judges the row on the extracted core. The specification sets the row on the schematic, where the estimate keeps 0.45 dB of margin, and the datasheet gives both figures.
