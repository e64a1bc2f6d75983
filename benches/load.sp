* load.sp    drop across header and footer at 10 mA DC

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xsupply  vdd       bench_supply
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes

xdut     vdd 0 vdd_dom vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
ctrip    trip 0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Tighter absolute tolerances carried the supply ramp at ff, wcs passives and
* -40 C, where the default ones stopped it with 'timestep too small'. With the
* coarse pair in the driver, gear stopped the run at tt at the soft release's
* final pull-down, and trapezoidal integration carries it.
.option method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5
.save v(vdd) v(vdd_dom) v(vss_dom) v(trip)

.control
set num_threads=1
tran 10n 12u
let vhead_t = v(vdd) - v(vdd_dom)
meas tran vhead avg vhead_t from=11u to=12u
meas tran vfoot avg v(vss_dom)     from=11u to=12u
meas tran tripped max v(trip)       from=11u to=12u
let drop_mv = (vhead + vfoot) * 1000
let header_mv = vhead * 1000
let footer_mv = vfoot * 1000
echo "header_mv = $&header_mv"
echo "footer_mv = $&footer_mv"
if tripped < 0.3
  echo "drop_mv = $&drop_mv"
else
  echo "load bench: the guard was still tripped at the end of the run"
end
.endc
.end
