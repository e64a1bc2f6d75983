* ------------------------------------------------------------------------------
* bias.sp    bench stand-ins for the bias cell's outputs
* ------------------------------------------------------------------------------

* 2 uA sink for a PMOS bias diode
* The ideal source feeds an NMOS mirror sized as the bias cell's, so the sink
* has the cell's output resistance and falls to zero at zero volts instead of
* driving pbias negative during the supply ramp. The source runs from vss, so
* a bench's supply current holds the diode's 2 uA and not the reference.
.subckt bench_bias_sink pbias vss
iunit    vss nbias  2u
xdiode   nbias nbias vss vss  sg13_hv_nmos  w=4u l=4u ng=2
xsink    pbias nbias vss vss  sg13_hv_nmos  w=4u l=4u ng=2
.ends bench_bias_sink

* 2 uA source for an NMOS bias diode
* It holds its current at any vdd, so a bench that times the power-up takes
* the bias cell itself.
.subckt bench_bias_source bias vdd
iunit    vdd bias  2u
.ends bench_bias_source
