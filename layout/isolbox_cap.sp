isolbox junction capacitance of the drawn isowell box
.lib cornerDIO.lib dio_tt
.param box_w=18.18u box_l=4.34u
.param vwell=1.8 vring=3.3
.temp 27
.option num_threads=1

* The well sits 1.5 V below the ring, as s below vdd in the follower.
* A 1 V AC source drives one node at a time; its current is j w C.
xiso well ring 0 isolbox w={box_w} l={box_l}
vwell well 0 dc {vwell} ac 1
vring ring 0 dc {vring} ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let isolbox_well_ff = -imag(i(vwell)) / (2 * pi * 1meg) * 1e15
print isolbox_well_ff
alter vwell ac = 0
alter vring ac = 1
ac lin 1 1meg 1meg
let isolbox_ring_ff = -imag(i(vring)) / (2 * pi * 1meg) * 1e15
print isolbox_ring_ff
alter vwell dc = 3.3
alter vwell ac = 1
alter vring ac = 0
ac lin 1 1meg 1meg
let isolbox_well_0v_ff = -imag(i(vwell)) / (2 * pi * 1meg) * 1e15
print isolbox_well_0v_ff
.endc
.end
