* scr.sp    bench SCR latched with the header held closed

.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/codes.sp
.include $ROOT/benches/include/scr.sp
.include $ROOT/cells/delis.sp

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* Mask is 1, so the header stays closed through the latch. After the latched
* current is taken, the supply falls slowly until the SCR lets go, and the
* lowest SCR voltage before that is its holding voltage.
.param tlatch = 6u
.param tfall  = 9u
.param tstop  = 49u

vsource  raw 0  pwl(0 0  2u {vdd}  {tfall} {vdd}  {tstop} 0.5)
rsource  raw vdd  1
xcore    vdd_core vref  bench_core
xcodes   code4 code3 code2 code1 code0 mask vdd_core  bench_codes bmask=1

xdut     vdd 0 vdd_dom vss_dom vref vdd_core code4 code3 code2 code1 code0 mask trip armed  delis
xdomain  vdd_dom vss_dom  bench_domain
xload    vdd_dom vss_dom  bench_load iload=10m
ctrip    trip 0  20f

* SCR and its n-well trigger, 35 ns
vscr     vdd_dom scr_anode  0
xscr     scr_anode vss_dom nwell psub 0  bench_scr
vdrive   drive 0  pwl(0 0 {tlatch} 0 {tlatch+5n} 1 {tlatch+35n} 1 {tlatch+40n} 0)
xtrigger nwell drive  bench_well_trigger

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12
.csparam tlatch = {tlatch}
.csparam tfall = {tfall}
.csparam tstop = {tstop}
.save v(vdd_dom) v(vss_dom) v(raw) i(vscr)

.control
set num_threads=1
tran 5n $&tstop
let iscr = i(vscr)
let vscr_node = v(vdd_dom) - v(vss_dom)

* latched current
let tfrom = tlatch + 1u
meas tran latched avg iscr from=$&tfrom to=$&tfall
let latched_ma = latched * 1000
echo "latched_ma = $&latched_ma"

* holding voltage
meas tran toff when iscr=5m fall=1 from=$&tfall
meas tran hold_min min vscr_node from=$&tfall to=toff
meas tran thold min_at vscr_node from=$&tfall to=toff
meas tran hold_a find iscr at=thold
let hold_ma = hold_a * 1000
echo "hold_v = $&hold_min"
echo "hold_ma = $&hold_ma"
.endc
.end
