* sarwi_diff mixed-mode S-parameter curves from 1 to 4 GHz, and K of both modes from 0.1 to 10 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Ports as in the S-parameter bench
VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 P2 0 dc 0 ac 1 portnum 2 z0 50
CBLOCKP P1 RFINP 100p
CBLOCKN P2 RFINN 100p
VPORT3 RFOUTP 0 dc 0 ac 1 portnum 3 z0 50
VPORT4 RFOUTN 0 dc 0 ac 1 portnum 4 z0 50

* Magnitudes are floored at 1e-30 as in the S-parameter bench, and the balance at 180 dB.
.control
set wr_singlescale
set wr_vecnames
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4

  * CURVES
  sp lin 301 1g 4g
  let sdd11_db = 20*log10(mag((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2) + 1e-30)
  let sdd21_db = 20*log10(mag((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2) + 1e-30)
  let sdd22_db = 20*log10(mag((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2) + 1e-30)
  let scc21_db = 20*log10(mag((s_3_1 + s_3_2 + s_4_1 + s_4_2)/2) + 1e-30)
  let gain = mag((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2)
  let balance_db = 20*log10((gain + 1e-30)/(mag((s_3_1 - s_3_2 + s_4_1 - s_4_2)/2) + 1e-9*gain + 1e-30))
  wrdata curves_sdd11.txt sdd11_db
  wrdata curves_sdd21.txt sdd21_db
  wrdata curves_sdd22.txt sdd22_db
  wrdata curves_scc21.txt scc21_db
  wrdata curves_balance.txt balance_db

  * STABILITY OF BOTH MODES
  sp dec 50 0.1g 10g
  let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
  let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
  let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
  let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
  let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
  let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
  let deltadd = dd11*dd22 - dd12*dd21
  let deltacc = cc11*cc22 - cc12*cc21
  let kdd = (1 - mag(dd11)^2 - mag(dd22)^2 + mag(deltadd)^2)/(2*mag(dd12*dd21) + 1e-30)
  let kcc = (1 - mag(cc11)^2 - mag(cc22)^2 + mag(deltacc)^2)/(2*mag(cc12*cc21) + 1e-30)
  wrdata curves_kdd.txt kdd
  wrdata curves_kcc.txt kcc
  let kdd_curve_min = vecmin(kdd)
  let kcc_curve_min = vecmin(kcc)
  print kdd_curve_min kcc_curve_min

  * OUTPUT MATCH IN BAND
  sp lin 168 2.4g 2.4835g
  let sdd22_band = 20*log10(mag((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2) + 1e-30)
  let sdd22_band_min_db = vecmin(sdd22_band)
  let sdd22_band_max_db = vecmax(sdd22_band)
  print sdd22_band_min_db sdd22_band_max_db

  * CARRIER, AGAINST THE S-PARAMETER BENCH
  sp lin 1 2.44g 2.44g
  let sdd21_carrier_db = 20*log10(mag((s_3_1 - s_3_2 - s_4_1 + s_4_2)/2) + 1e-30)
  let sdd22_carrier_db = 20*log10(mag((s_3_3 - s_3_4 - s_4_3 + s_4_4)/2) + 1e-30)
  let scc21_carrier_db = 20*log10(mag((s_3_1 + s_3_2 + s_4_1 + s_4_2)/2) + 1e-30)
  print sdd21_carrier_db sdd22_carrier_db scc21_carrier_db
end
.endc

.end
