* RF pad, 150 fF to ground

* The kit's wire load follows the cap corner, as the pad's oxide capacitance does.
.subckt rf_pad PAD VSS
XCPAD PAD VSS cparasitic c=150f
.ends rf_pad
