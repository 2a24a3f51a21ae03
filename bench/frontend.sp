SOAR front end: bandwidth and group delay of seven channels from a 50 ohm source
* ---------------------------------------------------------------------------
* frontend.sp    AC from the input pins to each preamplifier output
* ---------------------------------------------------------------------------

.include bench/core.inc
.include bench/bank.inc

* 50 ohm source on each side, driven in antiphase
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc 0 ac 0.5
Vin    in cm dc 0 ac 0.5 180

.control
* each channel at its own threshold; the source sees half its swing at the pins
let level = vector(7) * 0.05 - 0.15
foreach k 1 2 3 4 5 6 7
  let half = level[$k - 1]
  let other = -1 * half
  alter vip dc = $&half
  alter vin dc = $&other

  ac dec 20 1e8 5e10
  let gain = mag(v(op$k) - v(on$k))
  let relative = gain / gain[0]
  meas ac bw_hz_$k when relative=0.70710678 fall=1
  let bw_ghz_$k = bw_hz_$k / 1e9
  print bw_ghz_$k

  * group delay from the phase slope at 1 GHz
  ac lin 3 0.99e9 1.01e9
  let phase = cph(v(op$k) - v(on$k))
  let gd_ps_$k = -1e12 * (phase[2] - phase[0]) / (2 * pi * 0.02e9)
  print gd_ps_$k
end
.endc
.end
