* pa_decap: decoupling of the output pairs' supply, VDDPA to VSS

* With the 2 nH of the VDDPA and VSS bond wires, 195 pF of plain MIM would resonate at 255 MHz
* with a peak of about 50 ohm. We put two fifths of it behind a resistor near sqrt(L/C), which
* brings the peak down to about 16 ohm for about 30% more impedance at 800 MHz.
.subckt pa_decap VDDPA VSS

* direct bank
XC1 VDDPA VSS cap_cmim w=72u l=72u m=15 $ 117 pF in 7.8 pF units, each under the kit's 8 pF and 5625 um^2 for one MIM

* damped bank
XC2 VDDPA DAMP cap_cmim w=72u l=72u m=10 $ 78 pF, the share that holds the peak near 16 ohm while the direct bank keeps 800 MHz low
XRD DAMP VSS VSS rsil w=4u l=7.3u m=5 $ 15 ohm each, so 3 ohm for the five, near sqrt(2 nH / 195 pF) = 3.2 ohm

.ends pa_decap
