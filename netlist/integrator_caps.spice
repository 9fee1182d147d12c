* HOMAD integrator capacitors

* The integrators and the ota, loops and int1_step testbenches all read these values, so change them here only.
* Sizes are per side. A unit is one 62.5 fF MIM square.
.param cap_unit_side = 6.4u

* first integrator, b1 = 4 / 12 = 1/3
* Cs1 has one unit for each of the four DAC elements, each its own instance, so its count follows the DAC.
.param int1_cs_units = 4
.param int1_ci_units = 12

* first integrator output load, 2 pF, for OTA1 noise at the end of PH2
.param int1_load_side = 36.5u

* second integrator: b2 = 4 / 2 = 2
.param int2_cs_units = 4
.param int2_ci_units = 2

* second integrator output load, 0.49 pF, for the hold-phase margin where Cs2 leaves the loop
.param int2_load_side = 18u
