known charge into a 2 pF integrator, strobed at 215 us
* pull-in current pulse 40..100 us (triangle, 21.6 nA peak: 0.648 pC) and a ramp
* current of 100 nA from 210 to 220 us across the strobe, so that INT moves 50 mV/us there
Iint 0 int PWL(0 0 40u 0 70u 21.6n 100u 0 210u 0 210.001u 100n 220u 100n 220.001u 0)
Cint int 0 2p
Rleak int 0 1e15
Vstb stb 0 PWL(0 0 215u 0 215.004u 1.8 216u 1.8 216.004u 0)
.control
tran 0.1u 230u 0 0.1u
set filetype=binary
write known_charge.raw v(int) v(stb)
set filetype=ascii
write known_charge_ascii.raw v(int) v(stb)
.endc
.end
