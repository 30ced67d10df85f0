* run at ss, 1.2 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1
.temp -40.0
.param vdd=1.2
.include cells.spice
.subckt inductor_q10 P M l=1n
.param q=10 f0=2.44e9
.ends inductor_q10
