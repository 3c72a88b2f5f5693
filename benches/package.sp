* package: bond wire and pin of each supply and ground pin, 1 nH and 0.1 ohm

.subckt package VDD_PIN VDDPA_PIN VSS_PIN VDD VDDPA VSS
LVDD VDD_PIN vdd_wire 1n
RVDD vdd_wire VDD 0.1
LVDDPA VDDPA_PIN vddpa_wire 1n
RVDDPA vddpa_wire VDDPA 0.1
LVSS VSS_PIN vss_wire 1n
RVSS vss_wire VSS 0.1
.ends package
