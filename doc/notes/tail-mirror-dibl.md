# Tail mirror read 8 % low

With 60 units of the reference diode the tail carried 2.78 mA, not 3.0 mA. The diode sits at 0.84 V and the tail at 0.31 V, and drain-induced barrier lowering accounts for the difference. The bleed replica followed the tail as intended, so the bleed read 0.615 mA and the quad-half current 0.774 mA, short of the 0.85 mA of the plan.

The tail is now 65 units and its replica in the bias block is scaled with it. The conversion bench at typical reads a tail of 3.01 mA, a bleed of 0.663 mA and a quad half of 0.843 mA.
