* tt temp=0 vdd=1.08
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear maxord=1
.temp 0
.param vdd=1.08
