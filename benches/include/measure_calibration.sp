* ------------------------------------------------------------------------------
* measure_calibration.sp    calibrated code and a clean end of the search
* ------------------------------------------------------------------------------

* vectors read                 v(cal_done) v(cal_fail) v(code4) to v(code0)
* set by the deck              tcal_from, tcal_to   window in which done must stay high
*                              tcal_at              time the code is read
* result                       cal_clean            1 where done stayed high and fail low

* A failed meas keeps what its vector held before, so every result starts at
* an impossible value and is checked before it is used.
let missing   = -1e30
let calfail   = missing
let caldone   = missing
let calcode   = missing
let cal_clean = 0
let tend      = time[length(time)-1]

meas tran calfail max v(cal_fail) from=$&tcal_from to=$&tcal_to
meas tran caldone min v(cal_done) from=$&tcal_from to=$&tcal_to

* code as a number
unlet code
let code = 16*(v(code4) gt 0.6) + 8*(v(code3) gt 0.6) + 4*(v(code2) gt 0.6) + 2*(v(code1) gt 0.6) + (v(code0) gt 0.6)
meas tran calcode find code at=$&tcal_at
if calcode ne missing
  echo "cal_code = $&calcode"
else
  echo "calibration: no code read at $&tcal_at s, so cal_code is not reported"
end

if (calfail ne missing) & (caldone ne missing) & (tcal_to - tend < 1n)
  if (caldone > 0.6) & (calfail < 0.3)
    let cal_clean = 1
  end
else
  echo "calibration: cal_done or cal_fail not measured to the end of the window, so the calibration is not clean"
end
