known tone for the raw-file tests
* generator of tone_ascii.raw and tone_binary.raw: ngspice -b tone.sp, run in tests/cases
vsig in 0 sin(0.25 1.0 2.4e9 0 0 30)
rsig in out 50
rload out 0 50
.control
set num_threads=1
tran 5p 2n 0 5p
write tone_binary.raw v(in) v(out) i(vsig)
set filetype=ascii
write tone_ascii.raw v(in) v(out) i(vsig)
.endc
.end
