* sarwi start-up in four power-up orders

.include ../spice/lna.spice
XDUT RFIN RFOUT VDD 0 IREF lna

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

.control
set gates = ( xdut.g )
.endc
.include startup_orders.spice

.end
