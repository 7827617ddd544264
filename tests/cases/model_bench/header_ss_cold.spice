* ss_cold
.lib /nokit/models/cornerMOSlv.lib mos_ss
.lib /nokit/models/cornerMOShv.lib mos_ss
.lib /nokit/models/cornerRES.lib res_wcs
.option seed=1 method=trap reltol=1e-4 trtol=7 abstol=1e-9 vntol=1e-5
.temp -40
.param vdd=1.2
