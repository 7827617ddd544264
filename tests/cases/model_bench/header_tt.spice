* tt
.lib /nokit/models/cornerMOSlv.lib mos_tt
.lib /nokit/models/cornerMOShv.lib mos_tt
.lib /nokit/models/cornerRES.lib res_typ
.option seed=1 method=trap reltol=1e-4 trtol=7 abstol=1e-9 vntol=1e-5
.temp 27
.param vdd=1.2
