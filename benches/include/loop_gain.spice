* loop gain by Tian's two injections, for every loop NAME in the variable loops: the deck opens
* each loop with a series source vNAME from NAME_drive to NAME_load and a shunt source iNAME
* into NAME_drive, and gets NAME_peak_db and NAME_pm_deg

.control
setcs peak_suffix = "_peak_db"
setcs margin_suffix = "_pm_deg"
foreach loop $loops
  * voltage injection
  alter v$loop acmag = 1
  alter i$loop acmag = 0
  ac dec 50 10 10g
  let tv = -v({$loop}_drive) / v({$loop}_load)
  set voltage_plot = $curplot

  * current injection
  alter v$loop acmag = 0
  alter i$loop acmag = 1
  ac dec 50 10 10g
  let probed = 0
  let probed = length(i(v$loop))
  if probed = 0
    echo "error: no probe v$loop in the deck"
    quit 1
  end
  let ti = (1 + i(v$loop)) / (-i(v$loop))
  let tv = {$voltage_plot}.tv
  alter i$loop acmag = 0

  * Middlebrook's combination, positive for negative feedback
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let n = length(gain_db)
  let peak_db = vecmax(gain_db)

  * phase margin at each 0 dB crossing, interpolated between points; 180 where there is none
  let above = gain_db ge 0
  let crossing = abs(above[1,n-1] - above[0,n-2])
  let step = gain_db[0,n-2] - gain_db[1,n-1]
  let share = gain_db[0,n-2] / (step + (step eq 0))
  let margin = 180 + phase[0,n-2] + (phase[1,n-1] - phase[0,n-2]) * share
  let pm_deg = vecmin(margin * crossing + 1000 * (1 - crossing))
  if pm_deg > 999
    let pm_deg = 180
  end
  echo "$loop$peak_suffix = $&peak_db"
  echo "$loop$margin_suffix = $&pm_deg"
end
.endc
