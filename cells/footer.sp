* ------------------------------------------------------------------------------
* footer.sp    domain NMOS footer with 1:1000 sense fingers
* ------------------------------------------------------------------------------

.subckt footer vss_dom sense vdd vss

* main device, 2000 unit fingers of 0.5 um
* 1.0 mm at L = 0.45 um gives about 1.5 ohm at tt, 2.6 ohm at ss_hot. The drop
* is kept near 15 to 30 mV at the trip current, large against the OTA offset.
xmain    vss_dom vdd vss vss  sg13_hv_nmos  w=1000u l=0.45u ng=2000

* sense device, 2 unit fingers at the centroid
xsense   sense   vdd vss vss  sg13_hv_nmos  w=1u    l=0.45u ng=2

* edge dummies, one at each end of the 25 rows
* They keep the outer main fingers' surroundings like the inner ones'.
xdummy   vss     vss vss vss  sg13_hv_nmos  w=25u   l=0.45u ng=50

.ends footer
