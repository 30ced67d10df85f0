* Supply, reference current and the LNA, shared by the benches

.include ../spice/lna.spice

* Source impedance of the supply, and the bench's reference with its 10 Mohm leakage
RSUPPLY VSUPPLY VDD 0.5
IREF VDD IREF 105u
RIREF VDD IREF 10meg

XDUT RFIN RFOUT VDD 0 IREF lna
