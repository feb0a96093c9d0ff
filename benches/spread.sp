spread bench: wake-ups of xo_core and chirp_gen with the stated crystal at 1.2, 1.5 and 1.8 V, each at its band code

.include startup.cir

.control
set waveforms = startup_1.2.txt
set suffix = _1v2
alterparam vdd = 1.2
.include startup.control

set waveforms = startup_1.5.txt
set suffix = _1v5
alterparam vdd = 1.5
.include startup.control

set waveforms = startup_1.8.txt
set suffix = _1v8
alterparam vdd = 1.8
.include startup.control
.endc

.end
