* ------------------------------------------------------------------------------
* measure_openings.sp    header openings counted in a window
* ------------------------------------------------------------------------------

* vectors read                 v(trip)
* set by the deck              topen_from, topen_to   window of the count

* A failed let keeps what its vector held before, so the count starts at an
* impossible value and the vectors it rests on are cleared first.
let missing = -1e30
let opens   = missing
unlet tripped rising window

* rising edges of the flag inside the window
let n       = length(time)
let tripped = v(trip) gt 0.6
let rising  = (tripped[1,n-1] - tripped[0,n-2]) gt 0.5
let window  = (time[1,n-1] gt topen_from) * (time[1,n-1] lt topen_to)
let opens   = mean(rising * window) * (n-1)

* A window past the end of the run would count nothing and read as a pass.
if (opens ne missing) & (topen_from < topen_to) & (topen_to - time[n-1] < 1n)
  echo "opens = $&opens"
else
  echo "openings: no trip flag, or a window outside the run, so opens is not reported"
end
