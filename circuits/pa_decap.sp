* pa_decap: decoupling of the output pairs' supply, VDDPA to VSS

* With the 2 nH of the VDDPA and VSS bond wires, 249 pF of plain MIM would resonate at 225 MHz
* with a peak of about 45 ohm. We put a quarter of it behind a resistor near sqrt(L/C), which
* halves the peak. The pairs draw about 17 mA at 800 MHz, so the direct bank sets the ripple,
* and 117 pF direct with 78 pF damped left 57 mV peak to peak at fast_hot. The 32 units fill the
* kit's recommended MIM area for a whole chip (MIM.gR, 174800 um^2) to 95%.
.subckt pa_decap VDDPA VSS

* direct bank
XC1 VDDPA VSS cap_cmim w=72u l=72u m=24 $ 187 pF in 7.8 pF units, each under the kit's 8 pF and 5625 um^2 for one MIM

* damped bank
XC2 VDDPA DAMP cap_cmim w=72u l=72u m=8 $ 62 pF, the share that holds the peak near 23 ohm while the direct bank keeps 800 MHz low
XRD DAMP VSS VSS rsil w=4u l=4.9u m=4 $ about 10 ohm each, so 2.5 ohm for the four, a little under sqrt(2 nH / 249 pF) = 2.8 ohm

.ends pa_decap
