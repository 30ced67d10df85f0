* Supply, reference current and the LNA, shared by the benches

.include ../spice/lna.spice
.include feed.spice

XDUT RFIN RFOUT VDD 0 IREF lna
