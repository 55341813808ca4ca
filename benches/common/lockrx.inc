.include locktop.inc

* SLAVE REPLICA
* A k = 1 cccfa on one mismatch-free tracking unit (the bias cell's 9/20 um unit, here without its cascode),
* Y and Z at vcm, W buffer off, a test current into X
xus1 us1 vgl vdd vdd sg13_hv_pmos w=9u l=10u mm_ok=0
xus2 ibs vgl us1 vdd sg13_hv_pmos w=9u l=10u mm_ok=0
xslave vcm xs vcm ws ibs 0 vdd 0 cccfa k=1
ixs 0 xs dc 0 ac 1

* CHORD REFERENCE
* A k = 1 cccfa fed exactly the masters' mean IB, for the chord factor
fca 0 ibc vpa 0.5
fcb 0 ibc vpb 0.5
xchord vcm xc vcm wc ibc 0 vdd 0 cccfa k=1
ixc 0 xc dc 0 ac 1

* COMMON-RX REFERENCE
* The master cell at its own sizes and free of mismatch, on a mismatch-free unit: its Rx moves only with the IB
* that the lock sets on vgl, so its spread over mismatch samples is the lock's common Rx error.
xur1 ur1 vgl vdd vdd sg13_hv_pmos w=9u l=10u mm_ok=0
xur2 ibr vgl ur1 vdd sg13_hv_pmos w=9u l=10u mm_ok=0
xref vcm xr ibr vdd 0 rxmaster mm=0
ixr 0 xr dc 0 ac 1

* R_LOCK REPLICA
* One mismatch-free R1 segment; R_lock = Rs/2 = one segment
irep 0 rrep dc 1u
xrrep rrep 0 0 rhigh w=1u l=66.76u mm_ok=0
