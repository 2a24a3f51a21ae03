SOAR headroom: every HBT and the stage-1 sinks over the input range plus 1 LSB
* ---------------------------------------------------------------------------
* headroom.sp    DC sweep of the converter core at one corner
* ---------------------------------------------------------------------------

.include bench/core.inc
.include bench/bank.inc

* input at the common mode of the termination
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc 0
Vin    in cm dc 0

.control
* input range plus 1 LSB, both clock phases
foreach phase 0.075 -0.075
  alter vclkp dc = $phase
  let other = -1 * $phase
  alter vclkn dc = $&other
  foreach half -0.125 -0.0625 0 0.0625 0.125
    alter vip dc = $half
    let low = -1 * $half
    alter vin dc = $&low
    op
    show q : vbe vbc
  end
end

* power-down
let high = v(vcc)
let logic = v(vdd)
alter vpd dc = $&high
alter vpdb dc = 0
alter vpdl dc = $&logic
op
show q : vbe vbc
.endc
.end
