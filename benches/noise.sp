venladder noise: output noise from .noise, integrated from 1 Hz to 20 kHz
.include common/dut.inc
.include common/ladder.inc
.include common/nodeset.inc
Vsrc src 0 dc {0.45*vdd} ac 1
Vlad lin 0 dc 0 ac 1

.control
set num_threads=1
.include common/code.inc
op
.include common/lock.inc
ac lin 1 100k 100k
.include common/scale.inc
* The last argument asks for the summary with every device's share, printed for the post script
noise v(out) vsrc dec 20 1 20k 1
* the integrated plot is the current one after noise
print all > noise_summary.txt
let out_noise_uvrms = onoise_total*1e6
echo "out_noise_uvrms = $&out_noise_uvrms"
.endc
.end
