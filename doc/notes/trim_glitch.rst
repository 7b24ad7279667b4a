Trim switches and false edges
=============================

Each bit of the trim bank is a cap_cmim whose bottom plate an nMOS switch ties to VSSL. A switch that is off
leaves its plate floating, and the plate follows the tap.

Failure
-------

In the first code sweep the codes were changed between launches, while every tap was high. A bit that turned on
then pulled its floating plate, near the supply, to ground, and the charge dipped the tap far enough to start a
false falling edge down the line. From code 24 on, the extra edges upset the count of tap edges, and the sweep
read negative delays.

Fix
---

The sweep applies each new code 4.5 ns after a launch, while every tap is low and the plates sit near ground.
In operation the code changes only during the search, on the falling clock edge, while PULSE_EN is low. A false
edge then runs through the line within a few nanoseconds, emits nothing, and has died out long before the next
launch. The detector samples only on the reference edge, so it does not see it either.
