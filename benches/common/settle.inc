* SETTLED STATE
* Control-language lines, included inside .control once the code is set, with the dump's file name in the variable
* dumpfile. The deck's sources must ramp from zero: vdd_start = 0, and the input source with its own pwl from zero.
* The dump's key is the corner's iref_scale, read before the sources are set to zero.
let dump_key = @iref[dc]/5u
* START-UP RECORD
* The start-up bench's record, 20 ms long: from empty capacitors the supply, iref and the input ramp in 10 us, the
* lock settles within 7.3 ms at ss, and the 10 MOhm bleeders well within the record. Its last point is the dump.
* An op taken instead (Newton, the stepping, then a ramped transient op) depended on the order of the extracted
* capacitors: at tt it failed on one extraction with NaN from the transient op's first step and held on another.
alter vdd dc = 0
alter iref dc = 0
alter vsrc dc = 0
option trtol=1
tran 5u 20m 19.9m 10u

* DUMP
* The corner's key, then every node over the record's last 0.1 ms as a table, written before the checks below add
* their vectors to the plot; benches/nodeset.py takes its last row.
echo "iref_scale = $&dump_key" > $dumpfile
set wr_vecnames
set wr_singlescale
set appendwrite
wrdata $dumpfile allv

* STATE AT THE END OF THE RECORD
let last = length(time) - 1
let lock_gate_v = v(xdut.vgl)[last]
let supply = v(vdd)[last]
echo "lock_gate_v = $&lock_gate_v"
if lock_gate_v < 0.2
  echo "Error: the Rx lock amplifier is railed low"
end
if lock_gate_v > supply - 0.2
  echo "Error: the Rx lock amplifier is railed high"
end
let lock_err_pct = 100*((v(xdut.xlock.xp)[last] - v(xdut.xlock.xm)[last])/(v(xdut.xlock.s1)[last] - v(xdut.idac)[last]) - 1)
echo "lock_err_pct = $&lock_err_pct"
if abs(lock_err_pct) > 1
  echo "Error: the Rx lock is off its balance at the end of the record"
end
* out or a port still moving more than 1 mV over the last 0.1 ms leaves the dump short of the settled state
let settle_mv = 1000*abs(v(out)[last] - v(out)[0])
let port_mv = 1000*abs(v(xdut.na)[last] - v(xdut.na)[0])
if port_mv > settle_mv
  let settle_mv = port_mv
end
let port_mv = 1000*abs(v(xdut.nb)[last] - v(xdut.nb)[0])
if port_mv > settle_mv
  let settle_mv = port_mv
end
echo "settle_mv = $&settle_mv"
if settle_mv > 1
  echo "Error: out or a port still moves at the end of the record"
end
