* pa_decap: decoupling of the output pairs' supply, from the VDDPA pin (PIN) to the rail (VDDPA) and VSS

* With the 2 nH of the VDDPA and VSS bond wires, 249 pF of plain MIM would resonate near 225 MHz
* with a peak of about 40 ohm. We put a quarter of it behind a resistor near sqrt(L/C) and feed the
* rail from the pin through 0.5 ohm. Together they hold the peak near 10 ohm and cut the time
* constant of the ring after a burst's start from about 11 ns to 5 ns in the cell's bench. The pairs
* draw their 800 MHz current from the direct bank, so the series resistor drops only their 12.5 mA
* average (about 6 mV at fast_hot). The 32 units fill the kit's recommended MIM area for a whole
* chip (MIM.gR, 174800 um^2) to 95%.
.subckt pa_decap PIN VDDPA VSS

* series resistor from the pin
* The array carries the average and the envelope's changes, up to about 40 mA. The SG13G2 Process
* Specification (Rev. 1.2) limits an Rsil's current by its contacts (section 2.7, Rsil) and rates a
* contact at 0.3 mA for 11 years at 105 C (section 2.15, Maximum Current Densities). We count each
* head's contact bar as the 17 square contacts that would fit along it.
XRS PIN VDDPA VSS rsil w=6u l=2.1u m=8 $ w gives 17 contacts a head, so eight carry 41 mA, and l sets 3.9 ohm each, 0.49 ohm in all

* direct bank
XC1 VDDPA VSS cap_cmim w=72u l=72u m=24 $ 187 pF in 7.8 pF units, each under the kit's 8 pF and 5625 um^2 for one MIM

* damped bank
XC2 VDDPA DAMP cap_cmim w=72u l=72u m=8 $ 62 pF, the share that damps the peak while the direct bank keeps 800 MHz low
XRD DAMP VSS VSS rsil w=4u l=4.9u m=4 $ about 10 ohm each, so 2.5 ohm for the four, a little under sqrt(2 nH / 249 pF) = 2.8 ohm

.ends pa_decap
