* sarwi LNA top level

.include inductor_q10.spice
.include rf_pad.spice
.include ../build/xschem/lna_core.spice
.include ../build/xschem/output_match.spice

.subckt lna RFIN RFOUT VDD VSS IREF

* INPUT MATCH
XPADIN RFIN VSS rf_pad
XLG RFIN G inductor_q10 l=10.35n
XLS S VSS inductor_q10 l=1.1n

* CORE
XCORE G S D VDD VSS IREF lna_core

* OUTPUT TANK AND MATCH
XLD VDD D inductor_q10 l=11.6n
XMATCH D RFOUT VSS output_match
XPADOUT RFOUT VSS rf_pad

* WIRE LOADS OUTSIDE THE CORE
* Top-metal lines from the floorplan at about 0.15 fF/um, kept when the core is extracted.
XWIREG G VSS cparasitic c=30f       $ Lg to M1's gate, about 200 um
XWIRES S VSS cparasitic c=20f       $ source to Ls, about 130 um
XWIRED D VSS cparasitic c=30f       $ Ld to M2's drain and Cd1, about 200 um
XWIREOUT RFOUT VSS cparasitic c=20f $ Cd1 and Cd2 to the output pad, about 130 um

.ends lna
