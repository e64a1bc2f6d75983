* ------------------------------------------------------------------------------
* measure_crest.sp    workload crest at the comparator against the tap
* ------------------------------------------------------------------------------

* vectors read                 v(xdut.vsense) v(xdut.vth)
* set by the deck              tcrest_from, tcrest_to   window of the workload
*                              ttap_from, ttap_to       window of the tap's average
*                              crest_report             1 to print the figure
* With ttap_to at ttap_from the tap is read at that time.

* A failed meas keeps what its vector held before, so every result starts at
* an impossible value and is checked before it is used.
let missing = -1e30
let crest   = missing
let tap     = missing
let tend    = time[length(time)-1]

meas tran crest max v(xdut.vsense) from=$&tcrest_from to=$&tcrest_to
if ttap_to > ttap_from
  meas tran tap avg v(xdut.vth) from=$&ttap_from to=$&ttap_to
else
  meas tran tap find v(xdut.vth) at=$&ttap_from
end

if (crest ne missing) & (tap ne missing) & (tcrest_to - tend < 1n) & (ttap_to - tend < 1n)
  let crest_margin_mv = (tap - crest) * 1000
  if crest_report > 0.5
    echo "crest_margin_mv = $&crest_margin_mv"
  end
else
  echo "crest: vsense or vth not measured, or a window outside the run, so crest_margin_mv is not reported"
end
