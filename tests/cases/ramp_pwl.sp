* Ramp waveforms with known settling times
* iout leaves the 1% band for the last time at 13.8 us. vr1 settles from
* below at 8.6 us and vr2 from above at 5.8 us, and the second record swaps
* the two, so each figure must follow its own column.
VIOUT iout_node 0 PWL(0 0 10u 18u 12u 20.5u 15u 20u 60u 20u)
VLATE late 0 PWL(0 0 5u 0.9 9u 1 60u 1)
VEARLY early 0 PWL(0 2 4u 1.1 6u 1 60u 1)
RIOUT iout_node 0 1k
RLATE late 0 1k
REARLY early 0 1k

.control
set num_threads=1
tran 50n 60u
set wr_singlescale
set wr_vecnames
let iout = v(iout_node)
let vr1 = v(late)
let vr2 = v(early)
wrdata late_ptat/settle.txt iout vr1 vr2
let vr1 = v(early)
let vr2 = v(late)
wrdata late_ctat/settle.txt iout vr1 vr2
.endc
.end
