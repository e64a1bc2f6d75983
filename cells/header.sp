* ------------------------------------------------------------------------------
* header.sp    domain header switch and its replica unit
* ------------------------------------------------------------------------------

.subckt header vdd_dom gate replica vdd

* switch array, three rows of six units
* A unit is 100 um in ten 10 um fingers at the minimum hv length. Eighteen units
* give about 4.3 ohm at ss_hot, 43 mV at 10 mA.
xrow1     vdd_dom gate vdd vdd  sg13_hv_pmos  w=600u l=0.4u ng=60
xrow2     vdd_dom gate vdd vdd  sg13_hv_pmos  w=600u l=0.4u ng=60
xrow3     vdd_dom gate vdd vdd  sg13_hv_pmos  w=600u l=0.4u ng=60

* replica unit, diode connected
* One unit of the array, so its gate level at the driver's bias tracks the
* array's threshold over process and temperature.
xreplica  replica replica vdd vdd  sg13_hv_pmos  w=100u l=0.4u ng=10

.ends header
