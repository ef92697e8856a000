# Input latch held VVDD up in sleep

The first input latch took its pin through a transmission gate whose PMOS sits in the VVDD well. With VVDD
discharged and a pin such as CEN held at 1 by the driving logic, the drain-to-well diode of that PMOS was forward
biased, and the first whole-macro run at tt showed VVDD parked at 0.31 V during reset against the discharge NMOS.

The pass gate was replaced by a clocked inverter, so a pin only ever reaches gates inside the VVDD domain. The
latch polarity was kept by taking Q from the first inverter after the storage node and QN from an output inverter.
