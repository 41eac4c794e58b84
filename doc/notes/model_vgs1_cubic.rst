==================================================
Failure: Vgs1 of the model bent too little
==================================================

The first model took Vgs1 and both resistor parts as quadratics in
temperature about 27 C. At tt its current left the transistors' by up to
0.066 % in an S shape over -40 to 125 C, and its box TC came out 3.0 to
4.7 ppm/C below the transistors' 21.5 to 23.0 ppm/C (model bench at tt,
drawn blocks extracted).

Cause. The quadratic fits of the kit's rppd and rhigh leave less than
0.001 ppm, but that of Vgs1, taken from the core's own sweep, leaves
618 ppm at the ends of the range. A cubic leaves 24 ppm.

Fix. Vgs1 takes a third-order term (vgs1_tc3, about -3.6e-9 /C3 at tt). The
box TC of the model is now within 0.4 ppm/C of the transistors' at tt and
slow_cold and within 1.1 ppm/C at fast_hot.
