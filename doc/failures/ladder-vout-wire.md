# VOUT wire beside an arm strap

In the first drawn core the VOUT wire ran up beside Rfb in Metal2, 0.23 um from the Metal2 strap of the arm next to it, and the extraction gave 32 fF from VOUT to ladder node n6.

## Cause
Two Metal2 lines at minimum space along the 155 um of a unit couple about 0.2 fF per um.

## Fix
The VOUT wire runs up in Metal3 over Rfb's own body and steps to Metal4 below its IOUT head, away from the Metal2 straps. The coupling to n6 fell to 1.5 fF.
