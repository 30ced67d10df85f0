* sarwi_diff mixed-mode S-parameters, isolation, balance and stability

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Four 50 ohm ports, the inputs behind the source's blocking capacitors
VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 P2 0 dc 0 ac 1 portnum 2 z0 50
CBLOCKP P1 RFINP 100p
CBLOCKN P2 RFINN 100p
VPORT3 RFOUTP 0 dc 0 ac 1 portnum 3 z0 50
VPORT4 RFOUTN 0 dc 0 ac 1 portnum 4 z0 50

.control
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4

  * An exact zero stops db() and the divisions with an error that voids every figure. A symmetric
  * circuit gives one in Scd21 and a wiring fault can give one in Sdd21, so each magnitude below
  * is floored at 1e-30, and Scd21 also at 180 dB under Sdd21.

  * STABILITY OF BOTH MODES, 0.1 TO 10 GHZ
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
  let kdd_min = vecmin(kdd)
  let deltadd_max = vecmax(mag(deltadd))
  let kcc_min = vecmin(kcc)
  let deltacc_max = vecmax(mag(deltacc))
  print kdd_min deltadd_max kcc_min deltacc_max

  * INPUT MATCH IN BAND
  sp lin 168 2.4g 2.4835g
  let sdd11_band = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let sdd11_band_db = vecmax(20*log10(mag(sdd11_band) + 1e-30))
  print sdd11_band_db

  * CENTRE OF THE INPUT MATCH
  sp lin 121 2.2g 2.8g
  let sdd11_wide = mag((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2)
  let index = 0
  let least = 0
  while index < length(sdd11_wide)
    if sdd11_wide[index] < sdd11_wide[least]
      let least = index
    end
    let index = index + 1
  end
  let sdd11_centre_ghz = real(frequency[least])/1e9
  print sdd11_centre_ghz

  * GAIN, ISOLATION AND BALANCE AT THE CARRIER
  sp lin 1 2.44g 2.44g
  let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
  let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
  let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
  let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
  let scd21 = (s_3_1 - s_3_2 + s_4_1 - s_4_2)/2
  let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
  let sdd21_db = 20*log10(mag(sdd21) + 1e-30)
  let sdd11_db = 20*log10(mag(sdd11) + 1e-30)
  let sdd12_db = 20*log10(mag(sdd12) + 1e-30)
  let sdd22_db = 20*log10(mag(sdd22) + 1e-30)
  let scc21_db = 20*log10(mag(scc21) + 1e-30)
  let conversion_db = 20*log10((mag(sdd21) + 1e-30)/(mag(scd21) + 1e-9*mag(sdd21) + 1e-30))
  print sdd21_db sdd11_db sdd12_db sdd22_db scc21_db conversion_db

  * BOTH MODE CONVERSIONS AT THE CARRIER
  * Sdc21 is the common mode at the inputs that leaves as a differential signal, and cmrr_db is
  * Sdd21 over it, floored as conversion_db is.
  let sdc21 = (s_3_1 + s_3_2 - s_4_1 - s_4_2)/2
  let scd21_db = 20*log10(mag(scd21) + 1e-30)
  let sdc21_db = 20*log10(mag(sdc21) + 1e-30)
  let cmrr_db = 20*log10((mag(sdd21) + 1e-30)/(mag(sdc21) + 1e-9*mag(sdd21) + 1e-30))
  print scd21_db sdc21_db cmrr_db
end
.endc

.end
