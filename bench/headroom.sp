SOAR headroom: every HBT and the stage-1 sinks over the input range plus 1 LSB
* ---------------------------------------------------------------------------
* headroom.sp    DC sweep of the converter core at one corner
* ---------------------------------------------------------------------------

.include bench/core.inc
.include bench/bank.inc

* input at the common mode of the termination; the pins see half of each
* source, so +/-0.25 V a side is full scale plus 1 LSB at the pins
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc 0
Vin    in cm dc 0

.control
* stage-1 sinks of every preamplifier at both ends and at mid-scale
alter vip dc = -0.25
alter vin dc = 0.25
op
foreach k 1 2 3 4 5 6 7
  foreach sink xma1 xma2 xmb1 xmb2
    let ids_1_$k$sink = @n.xpre_{$k}.{$sink}.nsg13_hv_nmos[ids]
    print ids_1_$k$sink
  end
end

alter vip dc = 0
alter vin dc = 0
op
foreach k 1 2 3 4 5 6 7
  foreach sink xma1 xma2 xmb1 xmb2
    let ids_2_$k$sink = @n.xpre_{$k}.{$sink}.nsg13_hv_nmos[ids]
    print ids_2_$k$sink
  end
end

alter vip dc = 0.25
alter vin dc = -0.25
op
foreach k 1 2 3 4 5 6 7
  foreach sink xma1 xma2 xmb1 xmb2
    let ids_3_$k$sink = @n.xpre_{$k}.{$sink}.nsg13_hv_nmos[ids]
    print ids_3_$k$sink
  end
end

* input range plus 1 LSB, both clock phases
foreach phase 0.075 -0.075
  alter vclkp dc = $phase
  let other = -1 * $phase
  alter vclkn dc = $&other
  foreach half -0.25 -0.125 0 0.125 0.25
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
