* sarwi saturation margins from device probes, schematic only

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

* Device probes need the schematic's instance names (signoff sim --schematic). The kit's
* PMOS reports vds and vdss positive, so one margin formula serves both types.
.control
op
if abs(v(xdut.xcore.gb) - v(xdut.g)) < 1e-4
  foreach device m1 m2 mb mr mn mnc mc
    let vdsat_{$device}_mv = @n.xdut.xcore.x{$device}.nsg13_lv_nmos[vdss]*1e3
    let margin_{$device}_mv = @n.xdut.xcore.x{$device}.nsg13_lv_nmos[vds]*1e3 - vdsat_{$device}_mv
    let i_{$device}_ua = @n.xdut.xcore.x{$device}.nsg13_lv_nmos[ids]*1e6
  end
  foreach device mp1 mp2
    let vdsat_{$device}_mv = @n.xdut.xcore.x{$device}.nsg13_lv_pmos[vdss]*1e3
    let margin_{$device}_mv = @n.xdut.xcore.x{$device}.nsg13_lv_pmos[vds]*1e3 - vdsat_{$device}_mv
  end

  * MT works in triode by design, so it has no margin
  let vds_mt_mv = @n.xdut.xcore.xmt.nsg13_lv_nmos[vds]*1e3
  let vdsat_mt_mv = @n.xdut.xcore.xmt.nsg13_lv_nmos[vdss]*1e3
  let m1_gm_id = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]/@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
  let clamp_na = @n.xdut.xcore.xmcl.nsg13_lv_pmos[ids]*1e9
  let startup_na = @n.xdut.xcore.xmsu.nsg13_lv_nmos[ids]*1e9
  let shift_ua = @n.xdut.xcore.xms.nsg13_lv_nmos[ids]*1e6
  print margin_m1_mv margin_m2_mv margin_mb_mv margin_mr_mv margin_mn_mv margin_mnc_mv margin_mc_mv margin_mp1_mv margin_mp2_mv
  print vdsat_m1_mv vdsat_m2_mv vdsat_mb_mv vdsat_mr_mv vdsat_mn_mv vdsat_mnc_mv vdsat_mc_mv vdsat_mp1_mv vdsat_mp2_mv vdsat_mt_mv vds_mt_mv
  print i_m1_ua i_mb_ua i_mn_ua i_mc_ua shift_ua m1_gm_id clamp_na startup_na
end
.endc

.end
