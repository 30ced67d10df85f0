* divider at tt
.include cells.spice
VTOP top 0 1
RTOP top mid 1k
XBOTTOM mid bottom
.control
op
let out = v(mid)
print out
.endc
.end
