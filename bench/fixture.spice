* Supply, reference current and the LNA, shared by the benches

.include ../spice/lna.spice

* Supply feed with its source resistance and wiring inductance, and the bench's reference with its 10 Mohm leakage
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF 105u
RIREF VDD IREF 10meg

XDUT RFIN RFOUT VDD 0 IREF lna
