* ==============================================================================
* coil.spice  Lumped coil, Q of 10 at 2.4 GHz
* ==============================================================================
* The series resistance is the 2.4 GHz ESR, so the DC loss is pessimistic.

.subckt coil a b l=1n
l1 a m {l}
r1 m b {2*3.14159265*2.4e9*l/10}
.ends coil
