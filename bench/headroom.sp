SOAR headroom: every HBT and the stage-1 sinks over the input range plus 1 LSB
* ---------------------------------------------------------------------------
* headroom.sp    junction voltages of the converter core at one corner
* ---------------------------------------------------------------------------

.include cir/soar_core.spice
.include bench/core.inc
.include bench/bank.inc

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* The pins see half of each source, so +/-0.25 V a side is full scale plus
* 1 LSB. The input steps through five levels with the clock high and back
* with the clock low.
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc -0.25 pwl(0 -0.25 6n -0.25 6.1n -0.125 8.5n -0.125 8.6n 0 11n 0 11.1n 0.125
+ 13.5n 0.125 13.6n 0.25 28n 0.25 28.1n 0.125 30.5n 0.125 30.6n 0 33n 0 33.1n -0.125
+ 35.5n -0.125 35.6n -0.25)
Vin    in cm dc 0.25 pwl(0 0.25 6n 0.25 6.1n 0.125 8.5n 0.125 8.6n 0 11n 0 11.1n -0.125
+ 13.5n -0.125 13.6n -0.25 28n -0.25 28.1n -0.125 30.5n -0.125 30.6n 0 33n 0 33.1n 0.125
+ 35.5n 0.125 35.6n 0.25)

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* One transient carries the solution from case to case, because a lone op of
* the bank needs gmin stepping and can leave a latch metastable. Each table
* is taken at the end of a flat stretch, 2.4 ns after an input step and 12 ns
* after a clock change, once the clk_ok detector's 2.25 ns coupling has
* settled. A clock-low pulse at 0.2 ns makes every slave take its master's
* decision before the first table.
.control
alter @vcksp[pwl] = [ 0 0 0.2n 0 0.23n -0.4 0.7n -0.4 0.73n 0 16n 0 16.03n -0.4 ]
alter @vcksn[pwl] = [ 0 -0.4 0.2n -0.4 0.23n 0 0.7n 0 0.73n -0.4 16n -0.4 16.03n 0 ]
compose table_end values 5.99e-9 8.49e-9 10.99e-9 13.49e-9 15.99e-9 27.99e-9 30.49e-9 32.99e-9 35.49e-9 37.99e-9

let table = 0
let stop_at = table_end[0]
stop when time > $&stop_at
tran 0.1n 38n 0 1n
while table < 10
  if table < 5
    let level_mv = 125 * (table - 2)
    echo "case clock high, input $&level_mv mV"
  else
    let level_mv = 125 * (7 - table)
    echo "case clock low, input $&level_mv mV"
  end
  show q : vbe vbc

  * stage-1 sinks of every preamplifier at both ends and at mid-scale
  let point = 0
  if table eq 0
    let point = 1
  end
  if table eq 2
    let point = 2
  end
  if table eq 4
    let point = 3
  end
  if point > 0
    foreach k 1 2 3 4 5 6 7
      foreach sink xma1 xma2 xmb1 xmb2
        let ids_{$&point}_$k$sink = @n.xcore.xpre_{$k}.{$sink}.nsg13_hv_nmos[ids]
        print ids_{$&point}_$k$sink
      end
    end
  end

  delete all
  let table = table + 1
  if table < 10
    let stop_at = table_end[table]
    stop when time > $&stop_at
    resume
  end
end

* power-down
* No latch is bistable here, so a lone op serves. At ss and 0 C it converges
* only by ngspice's transient fallback, which takes about half of the run.
let high = v(vcc)[0]
let logic = v(vdd)[0]
alter vpd dc = $&high
alter vpdb dc = 0
alter vpdl dc = $&logic
op
echo "case power-down"
show q : vbe vbc
.endc
.end
