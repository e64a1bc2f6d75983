* drop.sp    drop across the header and footer from 1 to 50 mA DC

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* as the drop bench, with a swept domain current in place of its 10 mA load
vsupply  vdd 0  {vdd}

xheader  vdd_dom gate replica vdd  header
rgate    gate 0  1k
ireplica replica 0  2u

xfooter  vss_dom sense vdd 0  footer
vsense   vss_dom sense  0

iload    vdd_dom vss_dom  10m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
dc iload 1m 50m 0.5m
let header_mv = 1000 * (v(vdd) - v(vdd_dom))
let footer_mv = 1000 * v(vss_dom)
set wr_singlescale
set wr_vecnames
wrdata drop.data header_mv footer_mv
meas dc header_at find header_mv at=10m
meas dc footer_at find footer_mv at=10m
let drop_mv = header_at + footer_at
echo "drop_mv = $&drop_mv"
.endc
.end
