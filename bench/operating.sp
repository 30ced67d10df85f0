* sarwi operating point from net voltages

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

* Only nets and elements outside the core are read, so the deck runs on the extracted core too.
.control
op
if abs(v(xdut.xcore.gb) - v(xdut.g)) < 1e-4
  let supply_ua = -i(vsupply)*1e6
  let m1_ua = @l.xdut.xld.l1[i]*1e6
  let a_mv = v(iref)*1e3
  let gb_mv = v(xdut.xcore.gb)*1e3
  let vc_mv = v(xdut.xcore.vc)*1e3
  let vds_m1_mv = (v(xdut.xcore.x) - v(xdut.s))*1e3
  let vds_m2_mv = (v(xdut.d) - v(xdut.xcore.x))*1e3
  let vds_mb_mv = v(xdut.xcore.bd)*1e3
  let vds_mr_mv = (v(iref) - v(xdut.xcore.bd))*1e3
  let vds_mn_mv = v(xdut.xcore.nc)*1e3
  let vds_mnc_mv = (v(xdut.xcore.pg) - v(xdut.xcore.nc))*1e3
  let vsd_mp1_mv = (v(vdd) - v(xdut.xcore.pg))*1e3
  let vsd_mp2_mv = (v(vdd) - v(xdut.xcore.st))*1e3
  let vds_mc_mv = (v(xdut.xcore.st) - v(xdut.xcore.sc))*1e3
  let vds_mt_mv = v(xdut.xcore.mt)*1e3
  print supply_ua m1_ua a_mv gb_mv vc_mv vds_m1_mv vds_m2_mv vds_mb_mv vds_mr_mv vds_mn_mv vds_mnc_mv vsd_mp1_mv vsd_mp2_mv vds_mc_mv vds_mt_mv
end
.endc

.end
