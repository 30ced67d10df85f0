* Supply feed and reference of every bench

* Supply feed with its source resistance and wiring inductance, and the bench's reference with its 10 Mohm leakage
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF 105u
RIREF VDD IREF 10meg
