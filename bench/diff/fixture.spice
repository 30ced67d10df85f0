* Supply, reference current and the differential LNA, shared by the benches of sarwi_diff

.include ../../spice/lna_diff.spice
.include ../feed.spice

* 98 uA through MB gives 0.686 mA a side, which keeps the supply under 1.8 mW at tt.
.param iref=103u

XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff
