* Supply feed and reference of every bench

* Supply feed with its source resistance and wiring inductance, and the bench's reference with its 10 Mohm leakage
.param lfeed=1n iref=105u
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF {iref}
RIREF VDD IREF 10meg
