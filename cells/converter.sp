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

* current to voltage, 10 kohm
* 10 mV per mA of domain current at the footer ratio of 1000. The low gain
* makes a ladder code about 3.6 mA, so the two codes that the calibration
* adds clear the boot workload's crest at every corner.
xriv      iv vss vss  rppd  w=2u l=76.5u

* reclose gain step
* During the release the shunt lowers the gain to 0.75, so the reclose inrush
* on top of the domain's normal switching load stays below the threshold.
xshunt   iv reclose shunt vss  sg13_hv_nmos  w=2u l=0.45u ng=1
xrshunt   shunt vss vss  rppd  w=2u l=229.5u    ; 3 x riv

* blanking filter, 40 ns
* The 10 kohm of riv is in series with rfilter, so the pole is 40 kohm x 1 pF.
xrfilter  iv vsense vss  rppd  w=1u l=115.5u
xfilter  vsense vss  cap_cmim  w=25.8u l=25.8u

.ends converter
