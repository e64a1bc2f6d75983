* ------------------------------------------------------------------------------
* measure_trip.sp    static trip current from DC steps
* ------------------------------------------------------------------------------

* vectors read                 v(trip) v(ramp), the load in mA as a voltage
* set by the deck              tlocate_from, tlocate_to   window of the locating ramp
*                              tstair_from, tstair_to     window of the steps
*                              trip_step                  step in mA
*                              trip_report                1 to print the figure
*                              trip_figure                variable, the figure's name

* The figure is the load of the step on which the flag rose, less half a step,
* so it lies within half a step of the static trip. It is given only where the
* locating ramp tripped, the flag was low again when the steps began, and the
* steps began at least 3 mA under the trip.
let missing    = -1e30
let tlocated   = missing
let flag_start = missing
let load_start = missing
let ttrip      = missing
let trip_load  = missing
let tend       = time[length(time)-1]

meas tran tlocated when v(trip)=0.6 rise=1 from=$&tlocate_from to=$&tlocate_to
meas tran flag_start find v(trip) at=$&tstair_from
meas tran load_start find v(ramp) at=$&tstair_from
if (tstair_to - tend < 1n) & (flag_start ne missing) & (flag_start < 0.3)
  meas tran ttrip when v(trip)=0.6 rise=1 from=$&tstair_from to=$&tstair_to
end
if ttrip ne missing
  meas tran trip_load find v(ramp) at=ttrip
end

if (tlocated eq missing) | (trip_load eq missing) | (load_start eq missing)
  echo "trip: no flag edge on the locating ramp from $&tlocate_from s, no quiet flag at $&tstair_from s, no edge on the steps to $&tstair_to s, or a window outside the run, so $trip_figure is not reported"
else
  let trip_now = trip_load - trip_step / 2
  let approach = trip_load - load_start
  if approach < 3
    echo "trip: the steps began $&approach mA under the trip, less than 3 mA, so $trip_figure is not reported"
  else
    if trip_report > 0.5
      echo "$trip_figure = $&trip_now"
    end
  end
end
