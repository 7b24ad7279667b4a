Start-up of the bias
====================

The bias is a plain mirror chain from IREF. IREF charges VBN, VBN sets the 40 uA of VSTP, and VSTP sets the
currents into VSTN and VCAS. The reference stack conducts only once VCAS is up, so until then IREF charges VBN
past its final value.

Failure
-------

With 19 pF on VCAS, charged by the 40 uA of M8, VCAS needed 0.9 us after a 200 ns supply ramp to settle within
1% at tt. VBN overshot to 0.64 V meanwhile, and VBN, VSTP and VSTN needed 1.25 to 1.28 us.

Fix
---

VCAS carries 6 pF. The cascode gates only move the unit mid nodes, not the unit current, so VCAS tolerates the
larger ripple. The same start-up run now settles as follows (bias and pa_array, the supply and IREF ramped
together over 200 ns, times counted from the end of the ramp):

=======  ===========  ===========
Node     tt           ss_cold
=======  ===========  ===========
VBN      0.83 us      0.98 us
VCAS     0.60 us      0.68 us
VSTP     0.86 us      1.02 us
VSTN     0.86 us      1.00 us
=======  ===========  ===========

What is left is VBN slewing. IREF alone charges the 60 pF of decoupling and about 50 pF of unit gates, so the
calibration logic must not take its first decision earlier than these times.
