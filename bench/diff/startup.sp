* sarwi_diff start-up in four power-up orders

.include ../../spice/lna_diff.spice
XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff

RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

.control
set gates = ( xdut.gp xdut.gn )
.endc
.include ../startup_orders.spice
.param iref=103u

.end
