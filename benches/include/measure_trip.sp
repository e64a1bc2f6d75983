* ------------------------------------------------------------------------------
* measure_trip.sp    static trip current on a load ramp
* ------------------------------------------------------------------------------

* vectors read                 v(trip) v(ramp), the load in mA as a voltage
* set by the deck              ttrip_from, ttrip_to   window of the ramp
*                              trip_report            1 to print the figure
*                              trip_figure            variable, the figure's name

* A failed meas keeps what its vector held before, so every result starts at
* an impossible value and is checked before it is used.
let missing  = -1e30
let ttrip    = missing
let trip_now = missing
let tend     = time[length(time)-1]

* load at the first rising edge of the flag
meas tran ttrip when v(trip)=0.6 rise=1 from=$&ttrip_from to=$&ttrip_to
if (ttrip ne missing) & (ttrip_to - tend < 1n)
  meas tran trip_now find v(ramp) at=ttrip
end

if trip_now eq missing
  echo "trip: no trip edge or load on the ramp from $&ttrip_from to $&ttrip_to s, or a window outside the run, so $trip_figure is not reported"
else
  if trip_report > 0.5
    echo "$trip_figure = $&trip_now"
  end
end
