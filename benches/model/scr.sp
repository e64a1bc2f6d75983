* scr.sp    bench SCR latch, holding point and stored charge

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/scr.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* First latch with the header held on, then the supply falls slowly until the
* SCR lets go. The supply comes back, a second latch follows and the header
* opens under it, as in a cut. The latched line of the model runs through the
* latched and the holding point.
.param tlatch1 = 3u
.param tfall   = 5u
.param tlow    = 25u
.param tup     = 27u
.param tlatch2 = 29u
.param topen   = 30u
.param tstop   = 31u
.param vlow    = 0.8

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsource  raw 0  pwl(0 0  2u {vdd}  {tfall} {vdd}  {tlow} {vlow}  {tup} {vdd})
rsource  raw vdd  1

* header on, then opened by its gate with 5 ns edges through 1 kohm
vgate    gate_src 0  pwl(0 0  {topen} 0  {topen+5n} {vdd})
rgate    gate_src gate  1k
xheader  vdd_dom gate replica vdd  header
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
xfooter  vss_dom vss_dom vdd 0  footer

* SCR with its cathode current in vscr, and the substrate trigger of the guard
xscr     vdd_dom scr_cathode nwell psub 0  bench_scr
vscr     scr_cathode vss_dom  0
vtrigger trigger_src 0  pwl(0 0
+ {tlatch1} 0 {tlatch1+5n} 5 {tlatch1+90n} 5 {tlatch1+95n} 0
+ {tlatch2} 0 {tlatch2+5n} 5 {tlatch2+90n} 5 {tlatch2+95n} 0)
rtrigger trigger_src psub  100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.csparam tlatch1 = {tlatch1}
.csparam tfall = {tfall}
.csparam tlow = {tlow}
.csparam tlatch2 = {tlatch2}
.csparam topen = {topen}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) i(vscr)

.control
set num_threads=1
tran 0.2n $&tstop 0 5n
let iscr = i(vscr)
let vscr_node = v(vdd_dom) - v(vss_dom)

* latched point
let tto = tfall - 10n
let tfrom = tto - 500n
meas tran ilatched avg iscr from=$&tfrom to=$&tto
meas tran vlatched avg vscr_node from=$&tfrom to=$&tto
echo "latched_current = $&ilatched"
echo "latched_voltage = $&vlatched"

* regeneration, trigger to half the latched current
let ihalf = ilatched / 2
meas tran thalf when iscr=$&ihalf rise=1 from=$&tlatch1
let regen_ns = (thalf - tlatch1) * 1e9
echo "regen_ns = $&regen_ns"

* holding point, the lowest voltage before the SCR lets go
meas tran toff when iscr=5m fall=1 from=$&tfall
meas tran vhold min vscr_node from=$&tfall to=$&toff
meas tran thold min_at vscr_node from=$&tfall to=$&toff
meas tran ihold find iscr at=$&thold
echo "hold_voltage = $&vhold"
echo "hold_current = $&ihold"

* stored charge after the header opens
* The SCR's cathode current reverses while its stored charge is swept out.
* The charge counts as gone once that reverse current has fallen to a tenth
* of its peak, or, with no reverse current, once the current is below 1 mA.
meas tran tbelow when iscr=$&ihold fall=1 from=$&topen
meas tran ireverse min iscr from=$&topen to=$&tstop
meas tran treverse min_at iscr from=$&topen to=$&tstop
if ireverse < -1m
  let ilevel = ireverse / 10
  meas tran tgone when iscr=$&ilevel rise=1 from=$&treverse
else
  meas tran tgone when iscr=1m fall=1 from=$&topen
end
let storage_ns = (tgone - tbelow) * 1e9
echo "storage_ns = $&storage_ns"
.endc
.end
