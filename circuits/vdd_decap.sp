* vdd_decap: decoupling of the receivers', drivers' and sequencer's supply, VDD to VSS

* Without it VDD sees only the few picofarads of its blocks and the driver rails' decoupling behind
* their switches, so the VDD and VSS bond wires ring near 1 GHz in sleep and the drivers' current
* spikes leave about 190 mV of ripple while running. The MIM area is spent on pa_decap, so we use
* thick-oxide NMOS in inversion, which holds about 4.5 fF/um^2 from 1.0 to 1.32 V and does not
* leak like the thin oxide (0.4 uA per 100 um^2 at fast_hot). As in pa_decap, a quarter of it
* sits behind a resistor near sqrt(L/C) to damp the resonance with the wires.
.subckt vdd_decap VDD VSS

* direct bank
XC1 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1560 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 140 pF; 2 um keeps the channel's own resistance small at 800 MHz

* damped bank
XC2 DAMP VDD DAMP VSS sg13_hv_nmos w=10u l=2u ng=1 m=520 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 47 pF
XRD DAMP VSS VSS rsil w=4u l=7.3u m=5 $ 15 ohm each, 3 ohm for the five, near sqrt(2 nH / 190 pF) = 3.2 ohm

.ends vdd_decap
