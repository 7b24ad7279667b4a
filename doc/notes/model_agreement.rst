Model agreement
===============

The real-number model under ``model/`` takes the delay per code from a sweep of the line, the detector's
offset and resolve delays from trials of the detector alone, the capacitance of each drain from an AC run of
the array, and each group's unit current, the segment edges and the shape of the current edges from a run of
the line, tap gates and array with the drains on the supply. The model's drain currents then go through the
package model onto 50 ohm, as the transistors' do.

Failure
-------

The model bench at tt (run of this branch, build/signoff/model_tt) reads the model at -51.76 dBc and the
transistors, held at the same code 15, at -47.45 dBc: a difference of 4.31 dB against the specification's
2 dB. The peak density agrees (-45.86 against -45.74 dBm/MHz), and the centre frequency lies 51 MHz high
(3.889 against 3.838 GHz).

Three causes were found on the way, and the first two are in the model now:

- The array's drain capacitance (1.10 pF on each joined drain) shapes the package transfer. Without it the
  model read 3.6 dB less peak density and 2.3 dB less rejection than the transistors.
- A line launched from rest runs about 7% slower than one that has launched before (ten-stage delay at code
  16, 1.362 ns on the first launch and 1.268 ns on the fourth, against 1.272 ns in the sweep), because the
  floating plates of the bank's open switches start at the supply. The unit run now launches four times and
  reads the last. The line bench launches once from rest, so its code 12 stands for a slower line than the
  generator's.
- While the generator emits, its line runs slower than in the sweep. A run of the line in its package with
  PULSE_EN raised reads 1.3% slower at code 15, and the transistors' centre frequency suggests about 2.4%.

What remains is the PA. The drain currents of the unit run, put through the same package deck, read
-48.66 dBc at code 16, and the model's currents at the same code and timing read -51.0 dBc with the measured
edge shapes (-51.9 dBc with straight ramps). The model's groups switch independently, whereas in the
transistors each group's current moves when the other groups' switches turn on and off (the shared VBN and
VCAS and the ground return). A tail of 400 ps on the falling shape and the measured stage-to-stage profile
of the line each moved the model by under 1 dB and did not close the gap.

The model bench at the other corners (make model-tables, runs of this branch) reads:

=========  =====================  ==========================  ===========  ====
Corner     Model, dBc             Transistors, dBc            Difference   Code
=========  =====================  ==========================  ===========  ====
tt         -51.76                 -47.45                      4.31         15
ss_hot     -45.10                 -50.41                      5.31         4
ss_cold    -47.18                 -49.57                      2.40         5
ff_cold    -46.47                 -46.23                      0.23         24
=========  =====================  ==========================  ===========  ====

The difference takes both signs, and with the planted fault of half a bank unit the tt run read 0.05 dB (model
-48.18, transistors -48.23 dBc). The model follows the peak density and the code at every corner, but its
rejection is not yet a prediction of the transistors' within 2 dB.

Open
----

The next attempt is a coupling term in the PA model: a kick on every group's current at each switch edge,
taken from the unit run as the disturbance of a conducting group while another line switches, together with
the line's slow-down while emitting. Until then ``model_agreement`` stands unmet at 4.31 dB.
