* sarwi_diff saturation margins from device parameters, schematic only

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

* The repeated fingers are named like xm1p[0], which an @ probe reads as a vector index, so each
* device's parameters are listed with show, one device a block, and the post turns the blocks
* into figures. Without mismatch every finger of a device sits at the same point, so the first
* finger stands for all of them. Needs the schematic's instance names (signoff sim --schematic).
.control
op
if abs(v(xdut.xcore.gb) - v(xdut.gp)) < 1e-4 and abs(v(xdut.xcore.gb) - v(xdut.gn)) < 1e-4
  foreach device m1p[0] m1n[0] m2p[0] m2n[0] mb[0] mr[0] mn mnc mc mt ms msu
    echo "show $device"
    show n.xdut.xcore.x{$device}.nsg13_lv_nmos : vds vdss ids gm
  end
  foreach device mp1 mp2 mcl
    echo "show $device"
    show n.xdut.xcore.x{$device}.nsg13_lv_pmos : vds vdss ids gm
  end
end
.endc

.end
