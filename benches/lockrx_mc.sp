venladder lockrx_mc: a slave's Rx against the lock's law and the common Rx that the lock hands to every cell
* The lockrx deck without its supply-ramp records, which the tracking row and the mismatch samples do not need
* (they took about 5 minutes of each run).
.include ../cells/cccfa.spice
.include ../cells/rxlock.spice
.include ../cells/idac5.spice
.include ../cells/bias.spice
.include common/lockrx.inc

.control
set num_threads=1
* as in the lockrx deck
option trtol=1
optran 1 1 1 0.2u 1m 10u

.include common/lockrx_rx.inc
.endc
.end
