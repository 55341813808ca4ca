* Source-follower stack of cccfa (m1a over m1b) in its own isolated p-well

.subckt isowell d g s vdd vss
xm1a d g mid s sg13_hv_nmos w=2u l=3u ng=2
xm1b mid g s s sg13_hv_nmos w=2u l=3u ng=2

* Junctions of the well: p-well (s) to ring (vdd), ring to substrate (vss). w and l are the ring's outer size
xiso s vdd vss isolbox w=18.18u l=4.34u
.ends isowell
