# Kit deck misses wide lines beside wide lines

The kit's KLayout deck was run with its tables metal1, metaln, topmetal2 and latchup on layouts of known spaces. Two Metal1 lines 0.5 um wide at 0.20 um over a 10 um run, two Metal2 lines 12 um wide at 0.55 um over 15 um, and two TopMetal2 lines 6 um wide at 4.8 um over 60 um gave no M1.e, M2.f or TM2.bR marker. With the second line narrow, the deck flagged M2.f and TM2.bR. The deck checks all metal against the wide parts of that metal with shielding, and the edge of a wide line shields its own edge in the other input, so a space between two wide lines is never measured.

The deck's LU.b flags an N+ area only when no part of it comes within 20 um of a tie. An N+ area whose far end was 21.9 um from the nearest tie passed it.

The project's rules command measures both as the rules are worded. It checks the narrow parts against the wide parts, and the wide parts against each other, and it measures the farthest point of each N+ area. `make rules` runs it on the drawn core.
