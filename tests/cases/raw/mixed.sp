rc plots for the raw reader
* mixed.raw beside this deck was generated from it by `ngspice -b mixed.sp`, run in this folder
vin in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
r2 out 0 3k
c1 out 0 1p
.control
set filetype=binary
dc vin 0 1 0.25
write mixed.raw v(out) i(vin)
* append from here on, so that a second run starts the file afresh
set appendwrite
ac lin 3 1e6 1e8
write mixed.raw v(out) vin#branch
tran 20p 10n
write mixed.raw v(out) i(vin)
meas tran vend find v(out) at=9n
meas tran imin min i(vin)
dc vin -1 0 0.5
write mixed.raw v(out) i(vin)
.endc
.end
