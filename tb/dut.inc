* CODE LINES
* Level of the trim line of the given weight (1, 2, 4, 8 or 16) at a code.
.func code_bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* BIAS CORE START
* The bias core has a second operating point at zero current. The nodeset starts the DC iteration near the
* running one, because with the calibration path off the iteration failed in some mismatch samples at slow
* and the transient fallback then settled at zero current. A transient from uic ignores it.
.nodeset v(xdut.iref)=0.64 v(xdut.xcore.p)=0.66 v(xdut.xcore.g)=0.21
