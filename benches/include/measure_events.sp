* ------------------------------------------------------------------------------
* measure_events.sp    stop, recovery and SCR current of the latch events
* ------------------------------------------------------------------------------

* vectors read                 v(vdd_dom) v(vss_dom) v(trip) i(vheader) i(vscr)
* set by the deck              vsupply
*                              tlatch1, tlatch2     events under the load, each
*                                                   watched until the next
*                              tbusy_on             end of the second event
*                              tlatch3, tstop       event onto the workload
*                              cal_clean            1 where calibration ended cleanly

* A failed meas keeps what its vector held before, so every result starts at
* an impossible value and is checked before it is used.
let missing = -1e30
unlet vdom ihdr tripped rising

let vdom    = v(vdd_dom) - v(vss_dom)
let ihdr    = i(vheader)
let vgood   = 0.95 * vsupply
let n       = length(time)
let tripped = v(trip) gt 0.6
let rising  = (tripped[1,n-1] - tripped[0,n-2]) gt 0.5

* ------------------------------------------------------------------------------
* Each event
* ------------------------------------------------------------------------------
let cleared       = 0
let loaded        = 0
let measured      = 0
let worst_stop    = 0
let worst_recover = 0
let least_latch   = 1
foreach event 1 2 3
  if $event = 1
    let tlatch = tlatch1
    let tnext  = tlatch2
  end
  if $event = 2
    let tlatch = tlatch2
    let tnext  = tbusy_on
  end
  if $event = 3
    let tlatch = tlatch3
    let tnext  = tstop
  end
  let tcut    = missing
  let ttrip   = missing
  let tback   = missing
  let ipeak   = missing
  let ilatch  = missing
  let iafter  = missing
  let retrips = missing

  * cut and trip, SCR current before the cut, recovery
  let tfrom = tlatch
  let tto   = tnext
  if tto - time[n-1] < 1n
    meas tran tcut when ihdr=1m fall=1 from=$&tfrom to=$&tto
    meas tran ttrip when v(trip)=0.6 rise=1 from=$&tfrom to=$&tto
  end
  if (tcut ne missing) & (ttrip ne missing)
    meas tran ipeak max ihdr from=$&tfrom to=$&ttrip
    meas tran ilatch max i(vscr) from=$&tfrom to=$&tcut
    let tfrom = ttrip
    meas tran tback when vdom=$&vgood rise=1 from=$&tfrom to=$&tto
  end

  * trips after this one: rising edges of the flag from just after the trip
  * to the next event, so a trip during the release ramp counts as well
  if tback ne missing
    let after   = (time[1,n-1] gt (ttrip + 1e-8)) * (time[1,n-1] lt tnext)
    let retrips = mean(rising * after) * (n-1)
  end

  if (ipeak ne missing) & (ilatch ne missing) & (tback ne missing) & (retrips ne missing)
    let measured   = measured + 1
    let stop_ns    = (tcut - tlatch) * 1e9
    let recover_us = (tback - ttrip) * 1e6
    let peak_ma    = ipeak * 1e3
    let scr_ma     = ilatch * 1e3

    * Load current after the reclose, shown only, where 2 us after recovery
    * still falls before the next event.
    let tfrom = tback + 2u
    if tfrom < tto
      meas tran iafter avg ihdr from=$&tfrom to=$&tto
    end
    if iafter ne missing
      let after_ma = iafter * 1e3
      echo "event $event: stop $&stop_ns ns, recovery $&recover_us us, peak $&peak_ma mA, SCR $&scr_ma mA, after $&after_ma mA, trips after $&retrips"
    else
      echo "event $event: stop $&stop_ns ns, recovery $&recover_us us, peak $&peak_ma mA, SCR $&scr_ma mA, trips after $&retrips"
    end

    if ilatch < least_latch
      let least_latch = ilatch
    end
    if $event < 3
      let loaded = loaded + 1
      if stop_ns > worst_stop
        let worst_stop = stop_ns
      end
      if recover_us > worst_recover
        let worst_recover = recover_us
      end
      if (stop_ns < 1000) & (recover_us < 5) & (retrips < 0.5)
        let cleared = cleared + 1
      end
    else
      echo "busy_recover_us = $&recover_us"
      echo "busy_retrips = $&retrips"
    end
  else
    echo "event $event: no header cut, trip edge or recovery to 95% of supply between $&tlatch and $&tnext s, or a window outside the run, so the event is not measured"
  end
end

* ------------------------------------------------------------------------------
* Worst of the events
* ------------------------------------------------------------------------------
if measured = 3
  let latch_ma = least_latch * 1e3
  echo "latch_ma = $&latch_ma"
end
if loaded = 2
  echo "stop_ns = $&worst_stop"
  echo "recover_us = $&worst_recover"
end
if cal_clean > 0.5
  echo "events_cleared = $&cleared"
else
  echo "guard bench: calibration had not ended cleanly when the workload test began, so no event counts as cleared"
  echo "events_cleared = 0"
end
