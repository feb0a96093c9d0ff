startup bench: xo_core and chirp_gen with the stated crystal at the band code, from a few us before the chirp's crossing to past the nrb_en drop

.include startup.cir

.control
set waveforms = startup.txt
set suffix = ""
.include startup.control
.endc

.end
