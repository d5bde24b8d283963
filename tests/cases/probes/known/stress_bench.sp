Stress probe case: pins driven with known peaks

* Stand-ins for the kit's devices, since only the pin voltages matter here
.subckt npn13G2 c b e s Nx=1
r_ce c e 1meg
r_be b e 1meg
.ends npn13G2
.subckt sg13_hv_nmos d g s b w=1u l=1u
r_ds d s 1meg
r_gs g s 1meg
.ends sg13_hv_nmos
.include CIRCUIT

* Swap moves the larger peak from the first device or terminal pair to the second
.param swap = SWAP
.param first = {1 - swap}

* Reverse Vbe peaks: 0.9 V and 0.4 V, gate peaks: 2.5 V below the source and 1.5 V above the drain
vdd      vdd 0 3
vin      in 0 0
vshp     shp 0 pwl(0 0 1u {0.9*first + 0.4*swap} 2u 0)
vout     out 0 0.5
vstrobe  strobe 0 pwl(0 0.5 1u {0.5 + 0.4*first + 0.9*swap} 2u 0.5)
vrange   range_hi 0 1
vibias   ibias 0 pwl(0 1 1u {1 + 2.5*first + 1.5*swap} 2u 1)
vtailpin vtail 0 pwl(0 1 1u {1 - 1.5*first - 2.5*swap} 2u 1)
xdut     in shp out range_hi vtail strobe ibias vdd 0 channel

.control
tran 10n 2u
.include PROBES
.endc
.end
