* Supply, reference current and the differential LNA, shared by the benches of sarwi_diff

.include ../../spice/lna_diff.spice
.include ../feed.spice

XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff
