* drop.sp    drop across the drawn header and footer at 10 mA DC

.include $ROOT/benches/include/supply.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsupply  vdd 0  {vdd}

* header closed, gate pulled to vss as the driver holds it
* The replica pin is an output. It carries the driver's 2 uA bias branch.
xheader  vdd_dom gate replica vdd  header
rgate    gate 0  1k
ireplica replica 0  2u

* footer, sense drain held at the domain return as the OTA holds it
xfooter  vss_dom sense vdd 0  footer
vsense   vss_dom sense  0

* domain load, exactly 10 mA once settled above 1 V
xload    vdd_dom vss_dom  bench_load iload=10m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let header_mv = 1000 * (v(vdd) - v(vdd_dom))
let footer_mv = 1000 * v(vss_dom)
let drop_mv = header_mv + footer_mv
echo "header_mv = $&header_mv"
echo "footer_mv = $&footer_mv"
echo "drop_mv = $&drop_mv"
.endc
.end
