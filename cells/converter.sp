* ------------------------------------------------------------------------------
* converter.sp    sense current to voltage with blanking filter
* ------------------------------------------------------------------------------

.subckt converter isense vsense reclose vdd vss

* PMOS mirror 1:1
* L = 1 um keeps the mirror error under 2% from 2 to 150 uA. Each side is 8 um
* in two 4 um halves, drawn ABBA.
xdiode_a   isense isense vdd vdd  sg13_hv_pmos  w=4u l=1u ng=1
xmirror_a  iv     isense vdd vdd  sg13_hv_pmos  w=4u l=1u ng=1
xmirror_b  iv     isense vdd vdd  sg13_hv_pmos  w=4u l=1u ng=1
xdiode_b   isense isense vdd vdd  sg13_hv_pmos  w=4u l=1u ng=1

* current to voltage, 20 kohm
* 20 mV per mA of domain current at the footer ratio of 1000.
xriv      iv vss vss  rppd  w=2u l=153u

* reclose gain step
* During the release the shunt lowers the gain to 0.75, so the reclose inrush
* on top of the domain's normal switching load stays below the threshold.
xshunt   iv reclose shunt vss  sg13_hv_nmos  w=2u l=0.45u ng=1
xrshunt   shunt vss vss  rppd  w=2u l=459u

* blanking filter, 40 ns
* The 20 kohm of riv is in series with rfilter, so the pole is 40 kohm x 1 pF.
xrfilter  iv vsense vss  rppd  w=1u l=77u
xfilter  vsense vss  cap_cmim  w=25.8u l=25.8u

.ends converter
